#!/usr/bin/env python3
import argparse
import os
import sys

PLATE = "v(plate)"
RESET = "i(vresetp)"
COMPARATOR = "i(vcomparep)"
CAPACITANCE = "dac_capacitance"
LOWEST_PLATE = 0.15
HIGHEST_PLATE = 1.15
LONGEST_HOLD_US = 13 * 0.625


class LeakError(Exception):
    pass


def read_columns(path, names):
    try:
        with open(path) as handle:
            header = [column.lower() for column in handle.readline().split()]
            if not header:
                raise LeakError(f"{path} is empty")
            index = {}
            for name in names:
                matches = [i for i, column in enumerate(header) if column == name]
                if not matches:
                    raise LeakError(f"{path}: no column {name}")
                index[name] = matches[0]
            columns = {name: [] for name in names}
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise LeakError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
                try:
                    for name, column in index.items():
                        columns[name].append(float(fields[column]))
                except ValueError:
                    raise LeakError(f"{path}:{number}: not a number")
    except OSError as error:
        raise LeakError(f"cannot read {path}: {error}")
    if not columns[names[0]]:
        raise LeakError(f"{path}: no rows")
    return columns


def read_sweep(path):
    columns = read_columns(path, [PLATE, RESET, COMPARATOR])
    plate = columns[PLATE]
    if min(plate) > LOWEST_PLATE + 1e-6 or max(plate) < HIGHEST_PLATE - 1e-6:
        raise LeakError(f"{path}: the sweep covers {min(plate):g} to {max(plate):g} V,"
                        f" not {LOWEST_PLATE:g} to {HIGHEST_PLATE:g} V")
    return columns


def read_capacitance(path):
    value = read_columns(path, [CAPACITANCE])[CAPACITANCE][0]
    if not value > 0:
        raise LeakError(f"{path}: capacitance {value:g} F is not positive")
    return value


# I t over the bottom-plate capacitance of a half, so the top plate's parasitic drops out;
# a positive current discharges the plate
def droop(current, capacitance, vref, hold_us):
    return abs(current) * hold_us * 1e-6 / (capacitance * vref / 512.0)


def figures(sweep, capacitance, vref, hold_us):
    rows = [(plate, reset, comparator) for plate, reset, comparator
            in zip(sweep[PLATE], sweep[RESET], sweep[COMPARATOR])
            if LOWEST_PLATE - 1e-6 <= plate <= HIGHEST_PLATE + 1e-6]
    lowest = min(rows, key=lambda row: row[0])
    highest = max(rows, key=lambda row: row[0])
    worst_reset = max(rows, key=lambda row: abs(row[1]))
    worst_comparator = max(rows, key=lambda row: abs(row[2]))
    worst_total = max(rows, key=lambda row: abs(row[1] + row[2]))
    totals = [row[1] + row[2] for row in rows]
    lines = [
        f"worst plate for the reset switches: {worst_reset[0]:.3f} V, {worst_reset[1] * 1e12:.2f} pA",
        f"worst plate for the comparator: {worst_comparator[0]:.3f} V, {worst_comparator[2] * 1e12:.2f} pA",
        f"worst plate for both: {worst_total[0]:.3f} V, {(worst_total[1] + worst_total[2]) * 1e12:.2f} pA",
        f"reset_low_pa = {lowest[1] * 1e12:.4g}",
        f"reset_high_pa = {highest[1] * 1e12:.4g}",
        f"comparator_low_pa = {lowest[2] * 1e12:.4g}",
        f"comparator_high_pa = {highest[2] * 1e12:.4g}",
        f"dac_capacitance_ff = {capacitance * 1e15:.5g}",
        f"reset_droop_lsb = {droop(worst_reset[1], capacitance, vref, hold_us):.4g}",
        f"comparator_droop_lsb = {droop(worst_comparator[2], capacitance, vref, hold_us):.4g}",
        f"plate_droop_lsb = {droop(worst_total[1] + worst_total[2], capacitance, vref, hold_us):.4g}",
        f"differential_droop_lsb = {droop(max(totals) - min(totals), capacitance, vref, hold_us):.4g}",
    ]
    return lines


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", default=os.path.join(folder, "reset_leak.dat"))
    parser.add_argument("--capacitance", default=os.path.join(folder, "reset_leak_dac.dat"))
    parser.add_argument("--vref", type=float)
    parser.add_argument("--hold-us", type=float, default=LONGEST_HOLD_US)
    args = parser.parse_args(argv)
    vref = args.vref
    if vref is None:
        try:
            vref = float(os.environ["SIGNOFF_VREF"])
        except (KeyError, ValueError):
            print("leak_droop: no reference voltage (--vref or SIGNOFF_VREF)", file=sys.stderr)
            return 2
    if not vref > 0 or not args.hold_us > 0:
        print("leak_droop: reference and hold must be positive", file=sys.stderr)
        return 2
    try:
        lines = figures(read_sweep(args.sweep), read_capacitance(args.capacitance), vref, args.hold_us)
    except LeakError as error:
        print(f"leak_droop: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
