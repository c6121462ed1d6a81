#!/usr/bin/env python3
import argparse
import os
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "0"
GROUPS = {
    "bootstrap_switch": [("xswitch_", "sampling_switch"), ("", "sampling_booster")],
    "vcm_reset": [("xreset", "reset_switch"), ("xdecouple", "vcm_decoupling"), ("", "reset_booster")],
    "comparator": [("xinp", "comparator_input"), ("xinn", "comparator_input"), ("", "comparator")],
}
BLOCKS = ["bootstrap_switch", "vcm_reset"]


class StressError(Exception):
    pass


def statements(text):
    """Lower-case cards with continuations joined and comments removed, .control blocks left out."""
    cards = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise StressError(f"continuation with nothing before it: {raw.strip()}")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    kept, control = [], False
    for card in cards:
        first = card.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif not control:
            kept.append(card)
    return kept


def instance(card):
    """Nodes and subcircuit name of an X card."""
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 3:
        raise StressError(f"instance without nodes: {card}")
    return words[0], words[1:-1], words[-1]


def read_netlist(texts):
    subckts, top, inside = {}, [], None
    for card in [card for text in texts for card in statements(text)]:
        words = card.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise StressError(f"nested .subckt {words[1]}")
            inside = words[1]
            subckts[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if inside is None:
                raise StressError(".ends without .subckt")
            inside = None
        elif inside is not None:
            subckts[inside][1].append(card)
        else:
            top.append(card)
    if inside is not None:
        raise StressError(f".subckt {inside} has no .ends")
    return subckts, top


def group_of(subckt, device):
    for prefix, group in GROUPS[subckt]:
        if device.startswith(prefix):
            return group
    raise StressError(f"no group for {device} in {subckt}")


def devices(subckts, top, blocks=BLOCKS):
    """(path, group, drain, gate, source) of each MOS device under a target block, nets as ngspice names them."""
    found = []

    def walk(cards, prefix, nets, target):
        for card in cards:
            if not card.startswith("x"):
                continue
            name, nodes, model = instance(card)
            path = prefix + name
            mapped = [nets(node) for node in nodes]
            if model in MOS and target:
                if len(mapped) != 4:
                    raise StressError(f"{path}: {len(mapped)} terminals on a transistor")
                found.append((path, group_of(target, name), mapped[0], mapped[1], mapped[2]))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nodes for {len(ports)} ports of {model}")
                table = dict(zip(ports, mapped))

                def inner(node, table=table, path=path):
                    if node == GROUND:
                        return GROUND
                    return table.get(node, f"{path}.{node}")

                walk(body, path + ".", inner, model if model in blocks else target)

    walk(top, "", lambda node: node, None)
    if not found:
        raise StressError(f"no device of {' or '.join(blocks)} in the netlist")
    for block in blocks:
        if not any(group == entry[1] for entry in found for _, group in GROUPS[block]):
            raise StressError(f"no instance of {block} in the netlist")
    return found


def read_table(path, wanted):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise StressError(f"{path} is empty")
            names = [column.lower() for column in header]
            index = {}
            for net in wanted:
                matches = [i for i, column in enumerate(names) if column in (net, f"v({net})")]
                if len(matches) != 1:
                    raise StressError(f"{path}: node {net} not found once in the header")
                index[net] = matches[0]
            columns = {net: [] for net in wanted}
            times = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(names):
                    raise StressError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
                try:
                    times.append(float(fields[0]))
                    for net, column in index.items():
                        columns[net].append(float(fields[column]))
                except ValueError:
                    raise StressError(f"{path}:{number}: not a number")
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}")
    if len(times) < 2:
        raise StressError(f"{path}: no samples")
    return times, columns


def peak(first, second, times):
    """Largest |first - second| and its time."""
    best, when = -1.0, times[0]
    for time, a, b in zip(times, first, second):
        across = abs(a - b)
        if across > best:
            best, when = across, time
    return best, when


def stress(found, times, columns):
    zero = [0.0] * len(times)

    def wave(net):
        return zero if net == GROUND else columns[net]

    results = []
    for path, group, drain, gate, source in found:
        to_source = peak(wave(gate), wave(source), times)
        to_drain = peak(wave(gate), wave(drain), times)
        across = peak(wave(drain), wave(source), times)
        terminal, (value, when) = max((("source", to_source), ("drain", to_drain)), key=lambda item: item[1][0])
        results.append({"device": path, "group": group, "gate_v": value, "terminal": terminal,
                        "time": when, "drain_source_v": across[0]})
    return results


def plate_lines(plates, columns):
    lines = []
    if plates:
        lines.append(f"plate_max_v = {max(max(columns[net]) for net in plates):.4f}")
        lines.append(f"plate_min_v = {min(min(columns[net]) for net in plates):.4f}")
    return lines


def report(results):
    lines = []
    groups = sorted({result["group"] for result in results})
    for group in groups:
        members = [result for result in results if result["group"] == group]
        worst = max(members, key=lambda result: result["gate_v"])
        lines.append(f"{group}: {worst['device']}, gate to {worst['terminal']}, {worst['gate_v']:.4f} V"
                     f" at {worst['time'] * 1e6:.4f} us")
    worst = max(results, key=lambda result: result["gate_v"])
    lines.append(f"worst: {worst['device']}, gate to {worst['terminal']}, {worst['gate_v']:.4f} V"
                 f" at {worst['time'] * 1e6:.4f} us")
    for group in groups:
        value = max(result["gate_v"] for result in results if result["group"] == group)
        lines.append(f"{group}_gate_v = {value:.4f}")
    lines.append(f"drain_source_v = {max(result['drain_source_v'] for result in results):.4f}")
    lines.append(f"switch_stress_v = {worst['gate_v']:.4f}")
    return lines


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default=os.path.join(folder, "stress.dat"))
    parser.add_argument("--netlist", nargs="+",
                        default=[os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
    parser.add_argument("--blocks", nargs="+", choices=sorted(GROUPS), default=BLOCKS)
    parser.add_argument("--plates", nargs="*", default=[], help="nodes whose highest and lowest voltage to print")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in args.netlist:
            try:
                with open(path) as handle:
                    texts.append(handle.read())
            except OSError as error:
                raise StressError(f"cannot read {path}: {error}")
        found = devices(*read_netlist(texts), blocks=args.blocks)
        nets = sorted({net for entry in found for net in entry[2:] if net != GROUND} | set(args.plates))
        times, columns = read_table(args.table, nets)
        lines = report(stress(found, times, columns)) + plate_lines(args.plates, columns)
    except StressError as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
