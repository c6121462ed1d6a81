#!/usr/bin/env python3
"""Harmonic distortion of a coherently sampled sine from the samples that a deck writes.

The table has one column named samples, one sample a row, taken at equal steps over a whole number
of periods of the input. Every DFT bin from 1 to N/2 but the input's own holds harmonics, aliased,
and their sum is the total harmonic distortion.
"""
import argparse
import cmath
import math
import os
import sys

COLUMN = "samples"


class SampleError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            header = [column.lower() for column in handle.readline().split()]
            if COLUMN not in header:
                raise SampleError(f"{path}: no column {COLUMN}")
            index = header.index(COLUMN)
            values = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise SampleError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
                try:
                    values.append(float(fields[index]))
                except ValueError:
                    raise SampleError(f"{path}:{number}: not a number")
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}")
    return values


def spectrum(values):
    count = len(values)
    mean = sum(values) / count
    return [abs(sum((value - mean) * cmath.exp(-2j * math.pi * bin * index / count)
                    for index, value in enumerate(values))) * 2 / count
            for bin in range(count // 2 + 1)]


def figures(values, cycles, count):
    if len(values) != count:
        raise SampleError(f"{len(values)} samples, {count} expected")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise SampleError(f"{cycles} periods in {count} samples is not coherent")
    amplitudes = spectrum(values)
    signal = amplitudes[cycles]
    if not signal > 0:
        raise SampleError("no signal in the input's bin")
    spurs = [(amplitude, bin) for bin, amplitude in enumerate(amplitudes) if bin not in (0, cycles)]
    largest, where = max(spurs)
    distortion = math.sqrt(sum(amplitude ** 2 for amplitude, _ in spurs))
    floor = 1e-12 * signal
    return [
        f"largest spur in bin {where} of {count // 2}",
        f"amplitude_v = {signal:.6g}",
        f"thd_dbc = {20 * math.log10(max(distortion, floor) / signal):.2f}",
        f"largest_spur_dbc = {20 * math.log10(max(largest, floor) / signal):.2f}",
    ]


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default=os.path.join(folder, "sampled.dat"))
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--count", type=int, default=16)
    args = parser.parse_args(argv)
    try:
        lines = figures(read_samples(args.table), args.cycles, args.count)
    except SampleError as error:
        print(f"sampled_thd: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
