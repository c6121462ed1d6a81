#!/usr/bin/env python3
import argparse
import os
import re
import sys

HALVES = "pn"
BANKS = "ab"
INDICES = range(8, -1, -1)
NOMINAL = {8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
UNITS_PER_HALF = 512
STEP_LINE = re.compile(r"^(step_[pn][ab][0-8])\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def group_names():
    return [f"{half}{bank}{index}" for half in HALVES for bank in BANKS for index in INDICES]


def read_steps(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error}")
    steps = {}
    for number, line in enumerate(lines, start=1):
        match = STEP_LINE.match(line.strip())
        if not match:
            if line.strip().startswith("step_"):
                raise LogError(f"{path}:{number}: unreadable step line")
            continue
        name = match.group(1)[len("step_"):]
        if name in steps:
            raise LogError(f"{path}:{number}: step of {name} printed twice")
        try:
            steps[name] = float(match.group(2))
        except ValueError:
            raise LogError(f"{path}:{number}: step of {name} is not a number")
    missing = [name for name in group_names() if name not in steps]
    if missing:
        raise LogError(f"{path}: no step for {', '.join(missing)}")
    # a top plate falls only if a plate moved the wrong way or the read missed the step
    wrong = [name for name in group_names() if not steps[name] > 0]
    if wrong:
        raise LogError(f"{path}: step not positive for {', '.join(wrong)}")
    return steps


def weights(steps):
    result = {}
    for half in HALVES:
        names = [f"{half}{bank}{index}" for bank in BANKS for index in INDICES]
        total = sum(steps[name] for name in names)
        for name in names:
            result[name] = UNITS_PER_HALF * steps[name] / total
    return result


def summary(weight):
    deviation = {name: weight[name] - NOMINAL[int(name[2])] for name in weight}
    worst = max(deviation, key=lambda name: abs(deviation[name]))
    figures = {}
    for half in HALVES:
        for bank in BANKS:
            figures[f"sum_{half}{bank}"] = sum(weight[f"{half}{bank}{index}"] for index in INDICES)
        figures[f"sum_diff_{half}"] = figures[f"sum_{half}a"] - figures[f"sum_{half}b"]
    pair = {f"{half}{index}": weight[f"{half}a{index}"] - weight[f"{half}b{index}"]
            for half in HALVES for index in INDICES}
    worst_pair = max(pair, key=lambda name: abs(pair[name]))
    figures["max_pair_diff_units"] = abs(pair[worst_pair])
    figures["max_deviation_units"] = abs(deviation[worst])
    return figures, worst, worst_pair


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?")
    args = parser.parse_args(argv)

    path = args.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dac_weights: no log (argument or SIGNOFF_DIR)", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")

    try:
        weight = weights(read_steps(path))
    except LogError as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        return 2

    figures, worst, worst_pair = summary(weight)
    for name in group_names():
        print(f"weight_{name} = {weight[name]:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    print(f"largest deviation in group {worst}, largest pair difference in groups {worst_pair[0]}a{worst_pair[1]} "
          f"and {worst_pair[0]}b{worst_pair[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
