#!/usr/bin/env python3
import argparse
import math
import os
import sys

BITS = [f"dout{k}" for k in range(9, -1, -1)]
COLUMNS = ["eoc"] + BITS + ["dhalf", "flag", "vd"]
LOGIC_THRESHOLD = 0.5
READ_DELAY = 3e-9


class TableError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    if not lines:
        raise TableError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    names = ["time"] + list(columns)
    wanted = {}
    for name in names:
        matches = [i for i, column in enumerate(header)
                   if column == name or column == f"v({name})"]
        if len(matches) != 1:
            raise TableError(f"{path}: column {name} not found once in the header")
        wanted[name] = matches[0]
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
        for name, index in wanted.items():
            table[name].append(values[index])
    if len(table["time"]) < 2:
        raise TableError(f"{path}: no samples")
    return table


def value_at(table, name, when):
    times = table["time"]
    for index, time in enumerate(times):
        if time >= when:
            return table[name][index]
    raise TableError(f"no sample of {name} at {when:.4g} s")


def conversions(table):
    times, eoc = table["time"], table["eoc"]
    edges = [times[i] for i in range(1, len(times))
             if eoc[i - 1] < LOGIC_THRESHOLD <= eoc[i]]
    results = []
    for edge in edges:
        when = edge + READ_DELAY
        code = 0
        for name in BITS:
            code = 2 * code + (value_at(table, name, when) > LOGIC_THRESHOLD)
        half = value_at(table, "dhalf", when) > LOGIC_THRESHOLD
        flag = value_at(table, "flag", when) > LOGIC_THRESHOLD
        results.append({"time": edge, "code": code, "half": int(half), "flag": int(flag),
                        "vd": value_at(table, "vd", when)})
    return results


# converter's lsb is vref/512, so a perfect quantiser of the code centres gives 0
def ideal_code(vd, vref):
    return math.floor(vd * 512.0 / vref + 512.0)


def code_error(result, vref):
    return abs(result["code"] + result["half"] / 2.0 - ideal_code(result["vd"], vref))


def line_errors(results, vref):
    """Offset at mid-scale and gain error over the full scale, in LSB at the output, from a least-squares line
    through the output's error at each input; the output's half-LSB step limits both."""
    ideals = [ideal_code(result["vd"], vref) - 512 for result in results]
    errors = [result["code"] + result["half"] / 2.0 - ideal - 512 for result, ideal in zip(results, ideals)]
    count = len(results)
    mean_ideal = sum(ideals) / count
    spread = sum((ideal - mean_ideal) ** 2 for ideal in ideals)
    if count < 2 or spread == 0:
        raise TableError("a line needs two different inputs")
    slope = sum((ideal - mean_ideal) * error for ideal, error in zip(ideals, errors)) / spread
    return sum(errors) / count - slope * mean_ideal, slope * 1024


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?")
    parser.add_argument("--vref", type=float)
    parser.add_argument("--count", type=int, default=8)
    args = parser.parse_args(argv)

    table_path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "eight_point.dat")
    vref = args.vref
    if vref is None:
        try:
            vref = float(os.environ["SIGNOFF_VREF"])
        except (KeyError, ValueError):
            print("eight_point_error: no reference voltage (--vref or SIGNOFF_VREF)", file=sys.stderr)
            return 2
    if not vref > 0:
        print(f"eight_point_error: reference {vref} V is not positive", file=sys.stderr)
        return 2

    try:
        results = conversions(read_table(table_path))
    except TableError as error:
        print(f"eight_point_error: {error}", file=sys.stderr)
        return 2
    if len(results) < args.count:
        print(f"eight_point_error: {len(results)} conversions, {args.count} expected", file=sys.stderr)
        return 2

    results = results[:args.count]
    errors = [code_error(result, vref) for result in results]
    for number, (result, error) in enumerate(zip(results, errors), start=1):
        print(f"conversion {number}: vd {result['vd'] * 1e3:9.3f} mV  ideal {ideal_code(result['vd'], vref):4d}"
              f"  dout {result['code']:4d}  dhalf {result['half']}  flag {result['flag']}  error {error:.1f} LSB")
    for number, result in enumerate(results, start=1):
        print(f"code_{number} = {result['code'] + result['half'] / 2.0:g}")
    print(f"flags = {sum(result['flag'] for result in results)}")
    print(f"max_error_lsb = {max(errors):g}")
    try:
        offset, gain = line_errors(results, vref)
    except TableError as error:
        print(f"eight_point_error: {error}", file=sys.stderr)
        return 2
    print(f"offset_error_lsb = {offset:.3f}")
    print(f"gain_error_lsb = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
