#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

MODES = ("vos_fast_mv", "vos_slow_mv")


class OffsetError(Exception):
    pass


def read_offsets(path):
    """Both modes' offsets from the offset search's log, each printed once as a number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}")
    offsets = {}
    for name in MODES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise OffsetError(f"{path}: {name} printed {len(found)} times, not once")
        if found[0] == "out_of_range":
            raise OffsetError(f"{path}: {name} is outside the search range")
        try:
            offsets[name] = float(found[0])
        except ValueError:
            raise OffsetError(f"{path}: {name} is not a number: {found[0]}")
    return offsets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", help="the deck's log, by default run.log in SIGNOFF_DIR")
    args = parser.parse_args()
    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("systematic_offset: no log given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        log = Path(folder) / "run.log"
    try:
        offsets = read_offsets(log)
    except OffsetError as error:
        print(f"systematic_offset: {error}", file=sys.stderr)
        return 1
    print(f"vos_max_mv = {max(abs(value) for value in offsets.values()):.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
