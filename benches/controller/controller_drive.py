#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

TIMING = Path(__file__).resolve().parent / "controller_timing.inc"
GROUPS = 9
ALL = (1 << GROUPS) - 1
DECIDED_ALL_BUT_D0 = 0x3FE
FIRST_SEARCH_CYCLE = 4
CHECK_CYCLE = 13
SWAP_NEAR_CYCLE = 14
SWAP_FAR_CYCLE = 15
CYCLES = 16
EDGE = "0.1n"
LINES = [f"{half}{bank}{k}" for half in "pn" for bank in "ab" for k in range(GROUPS - 1, -1, -1)]
NEEDED = ["edges_release_to_park", "edge_rst_top_rise", "edge_park_pattern", "edge_drv_en_fall", "edge_sample_rise",
          "edge_start_pattern", "edge_rst_top_fall", "edge_sample_fall", "edge_drv_en_rise",
          "edge_d9_step", "edge_d8_step", "edge_d1_step", "edge_check_step", "edge_swap_near_step",
          "edge_swap_far_step", "edge_next_park"]
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class DriveError(Exception):
    pass


def bit(value, k):
    return (value >> k) & 1


def bank_pattern(swapped, decided, bits, step_unit):
    """P_A, P_B, N_A, N_B as 9-bit words; a 1 drives a bottom plate to VREF."""
    msb = bit(decided, 9)
    msb_p = ALL if msb and bit(bits, 9) else 0
    msb_n = ALL if msb and not bit(bits, 9) else 0
    lsb_p = lsb_n = 0
    for k in range(1, GROUPS):
        lsb_p |= (bit(bits, k) if bit(decided, k) else 1) << k
        lsb_n |= ((1 - bit(bits, k)) if bit(decided, k) else 1) << k
    lsb_p |= bit(bits, 0) if step_unit else 1
    lsb_n |= (1 - bit(bits, 0)) if step_unit else 1
    if swapped:
        return lsb_p, msb_p, lsb_n, msb_n
    return msb_p, lsb_p, msb_n, lsb_n


def has_far_edge(code):
    return code not in (0, 1023)


def far_mask(code):
    for k in range(10):
        if bit(code, k) != bit(code, 0):
            return sum(1 << m for m in range(k + 1, 10))
    return 0


def pattern(code, cycle):
    """The pattern that the controller sets at the rising edge that starts this cycle of a conversion."""
    if not 0 <= code <= 1023:
        raise DriveError(f"code {code} is outside 0 to 1023")
    if cycle == 0:
        return ALL, ALL, ALL, ALL
    if 1 <= cycle < CHECK_CYCLE:
        decided = 0
        if cycle >= FIRST_SEARCH_CYCLE:
            decided = sum(1 << k for k in range(10) if k + cycle >= CHECK_CYCLE)
        return bank_pattern(False, decided, code, False)
    if cycle == CHECK_CYCLE:
        return bank_pattern(False, DECIDED_ALL_BUT_D0, code, True)
    if cycle == SWAP_NEAR_CYCLE:
        return bank_pattern(True, DECIDED_ALL_BUT_D0, code, False)
    if cycle == SWAP_FAR_CYCLE:
        decided = far_mask(code) if has_far_edge(code) else DECIDED_ALL_BUT_D0
        return bank_pattern(True, decided, code, False)
    raise DriveError(f"cycle {cycle} is outside 0 to 15")


def reset_pattern():
    return bank_pattern(False, 0, 0, False)


def levels(words):
    """Level of each data line (pa8 .. nb0) from P_A, P_B, N_A, N_B."""
    result = {}
    for name, word in zip(["pa", "pb", "na", "nb"], words):
        for k in range(GROUPS):
            result[f"{name}{k}"] = bit(word, k)
    return result


def read_params(path=TIMING):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DriveError(str(error))
    edges = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAM.match(line)
        if not match:
            raise DriveError(f"{path}:{number}: not a numeric .param line")
        edges[match.group(1)] = float(match.group(2))
    if not edges:
        raise DriveError(f"{path}: no edges")
    return edges


def read_timing(path=TIMING):
    edges = read_params(path)
    missing = [name for name in NEEDED if name not in edges]
    if missing:
        raise DriveError(f"{path}: no {', '.join(missing)}")
    step = edges["edge_d8_step"] - edges["edge_d9_step"]
    if abs(edges["edge_d9_step"] + 8 * step - edges["edge_d1_step"]) > 1e-9:
        raise DriveError(f"{path}: the search steps are not evenly spaced from D9 to D1")
    return edges


def cycle_edge(cycle):
    """The include's name for the edge at which the pattern of this cycle is set."""
    if cycle == 0:
        return "edge_park_pattern"
    if cycle == 1:
        return "edge_start_pattern"
    if FIRST_SEARCH_CYCLE <= cycle < CHECK_CYCLE:
        k = CHECK_CYCLE - cycle
        if k == 9:
            return "edge_d9_step"
        return f"(edge_d9_step + {9 - k} * (edge_d8_step - edge_d9_step))"
    return {CHECK_CYCLE: "edge_check_step", SWAP_NEAR_CYCLE: "edge_swap_near_step",
            SWAP_FAR_CYCLE: "edge_swap_far_step"}[cycle]


def offset_text(parks, releases, cycles):
    terms = []
    if parks:
        terms.append(f"{parks} * edge_next_park")
    if releases:
        terms.append(f"{releases} * edges_release_to_park")
    if cycles:
        terms.append(str(cycles))
    return " + ".join(terms)


def when(offset, edge):
    if not offset:
        return f"{{t_park + {edge} * period}}"
    return f"{{t_park + ({offset} + {edge}) * period}}"


def schedule(codes, resets):
    """(code, offset of its park, reset cycle and length or None) for each conversion."""
    plan, parks, releases, cycles = [], 0, 0, 0
    for index, code in enumerate(codes):
        reset = resets.get(index)
        plan.append((code, offset_text(parks, releases, cycles), reset))
        if reset is None:
            parks += 1
        else:
            start, length = reset
            if not 0 < start < CYCLES or (2 * start) % 1 == 0 or not length > 0:
                raise DriveError(f"reset at cycle {start:g} for {length:g} cycles: it must start inside a"
                                 " conversion, off the controller's edges, and last")
            releases += 1
            cycles += int(start + length)
    return plan


def changes(codes, resets, fast):
    """Start level and (time, level) changes of every control and data line."""
    edges = read_timing()
    reset_levels = levels(reset_pattern())
    lines = {"sample": (0, []), "rst_top": (0, []), "drv_en": (1, [])}
    if fast is not None:
        lines["fast"] = (0, [])
    for line in LINES:
        lines[line] = (reset_levels[line], [])

    def add(name, offset, edge, cycle, level, stop):
        if stop is None or cycle < stop:
            lines[name][1].append((when(offset, edge), level, (index, cycle)))

    for index, (code, offset, reset) in enumerate(schedule(codes, resets)):
        stop = None if reset is None else reset[0]
        add("rst_top", offset, "edge_rst_top_rise", edges["edge_rst_top_rise"], 1, stop)
        add("rst_top", offset, "edge_rst_top_fall", edges["edge_rst_top_fall"], 0, stop)
        add("drv_en", offset, "edge_drv_en_fall", edges["edge_drv_en_fall"], 0, stop)
        add("drv_en", offset, "edge_drv_en_rise", edges["edge_drv_en_rise"], 1, stop)
        add("sample", offset, "edge_sample_rise", edges["edge_sample_rise"], 1, stop)
        add("sample", offset, "edge_sample_fall", edges["edge_sample_fall"], 0, stop)
        if fast is not None:
            add("fast", offset, "edge_park_pattern", edges["edge_park_pattern"], fast, stop)
        for cycle in [0, 1] + list(range(FIRST_SEARCH_CYCLE, CYCLES)):
            level = levels(pattern(code, cycle))
            for line in LINES:
                add(line, offset, cycle_edge(cycle), cycle, level[line], stop)
        if reset is not None:
            held = {"sample": 0, "rst_top": 0, "drv_en": 1, "fast": 0, **reset_levels}
            for name in lines:
                lines[name][1].append((when(offset, f"{reset[0]:g}"), held[name], (index, reset[0])))
    return {name: (start, [(time, level) for time, level, _ in sorted(events, key=lambda item: item[2])])
            for name, (start, events) in lines.items()}


def pwl(start, changes):
    """changes: (time expression, level) in time order; the level ramps over EDGE from each time."""
    voltage = {0: "0", 1: "{vdd}"}
    points = [f"0 {voltage[start]}"]
    level = start
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time} {voltage[level]} {time[:-1]} + {EDGE}}} {voltage[new]}")
        level = new
    return points


def source_lines(name, start, changes):
    points = pwl(start, changes)
    lines = [f"V{name.upper()}_IN {name}_in 0 PWL({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    lines.append(f"XBUF_{name.upper()} {name} {name}_in vdd 0 sg13g2_buf_1")
    return lines


def include(codes, command, resets=None, fast=None):
    lines = changes(codes, resets or {}, fast)
    out = [f"* generated by {command}; edit the generator, not this file"]
    out.append("")
    out.append("* controls, in reset from time 0 to t_park")
    for name in ["sample", "rst_top", "drv_en", "fast"]:
        if name in lines:
            out += source_lines(name, *lines[name])
    out.append("")
    out.append(f"* bank patterns of codes {' '.join(str(code) for code in codes)}, start pattern in reset")
    for name in LINES:
        out += source_lines(name, *lines[name])
    return "\n".join(out) + "\n"


def reset_argument(text):
    try:
        conversion, start, length = text.split(":")
        return int(conversion), (float(start), float(length))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: not CONVERSION:CYCLE:LENGTH")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--reset", type=reset_argument, action="append", default=[],
                        help="RST_N low from this cycle of this conversion, for this many cycles")
    parser.add_argument("--fast", type=int, choices=[0, 1], help="drive CMP_FAST with this FAST level")
    args = parser.parse_args(argv)
    words = [f"benches/controller/controller_drive.py {Path(args.output).name} --codes"] + [str(code) for code in args.codes]
    words += [f"--reset {conversion}:{start:g}:{length:g}" for conversion, (start, length) in args.reset]
    if args.fast is not None:
        words.append(f"--fast {args.fast}")
    try:
        text = include(args.codes, " ".join(words), dict(args.reset), args.fast)
    except DriveError as error:
        print(f"controller_drive: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
