#!/usr/bin/env python3
import argparse
import os
import sys

COLUMNS = ["time", "clk", "cmp_p", "cmp_n", "rst_top", "force_diff", "time_force"]


class FlipError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FlipError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise FlipError(f"{path}: no samples")
    header = [name.lower() for name in rows[0]]
    index = {}
    for name in COLUMNS:
        matches = [i for i, column in enumerate(header) if column in (name, f"v({name})")]
        if len(matches) != 1:
            raise FlipError(f"{path}: column {name} not found once in the header")
        index[name] = matches[0]
    table = {name: [] for name in COLUMNS}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise FlipError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FlipError(f"{path}:{number}: not a number")
        for name, column in index.items():
            table[name].append(values[column])
    return table


def value_at(table, name, when):
    for time, value in zip(table["time"], table[name]):
        if time >= when:
            return value
    raise FlipError(f"no sample of {name} at {when:.4g} s")


def comparisons(table):
    times, clock = table["time"], table["clk"]
    high = max(clock)
    threshold = high / 2
    falls = [times[i] for i in range(1, len(times)) if clock[i - 1] >= threshold > clock[i]]
    rises = [times[i] for i in range(1, len(times)) if clock[i - 1] < threshold <= clock[i]]
    if len(falls) < 3:
        raise FlipError("fewer than three clock periods")
    period = falls[1] - falls[0]
    start = table["time_force"][0] + 2 * period
    found = []
    for fall in falls:
        if fall < start:
            continue
        later = [rise for rise in rises if rise > fall]
        if not later:
            break
        middle = fall + (later[0] - fall) / 2
        if value_at(table, "rst_top", middle) > threshold:
            continue
        read = later[0] - period / 20
        above = value_at(table, "cmp_n", read) > threshold and value_at(table, "cmp_p", read) < threshold
        found.append((value_at(table, "force_diff", middle), above))
    if len(found) < 4:
        raise FlipError(f"{len(found)} comparisons on the forced ramp")
    return found


def flip_level(found):
    changes = [k for k in range(1, len(found)) if found[k][1] != found[k - 1][1]]
    if not changes:
        raise FlipError("the decision never changed on the ramp")
    if len(changes) > 1:
        raise FlipError(f"the decision changed {len(changes)} times on a monotonic ramp")
    k = changes[0]
    if not found[k - 1][1] or found[k][1]:
        raise FlipError("the decision rose with the forced top-plate difference: reversed sense")
    return (found[k - 1][0] + found[k][0]) / 2, abs(found[k][0] - found[k - 1][0])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator_flip.dat")
    try:
        found = comparisons(read_table(path))
        level, step = flip_level(found)
    except FlipError as error:
        print(f"comparator_flip: {error}", file=sys.stderr)
        return 2
    print(f"flip_comparisons = {len(found)}")
    print(f"flip_step_mv = {step * 1e3:.4g}")
    print(f"vos_mv = {level * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
