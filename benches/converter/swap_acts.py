#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eight_point_error import TableError, conversions, read_table  # noqa: E402

GROUP_UNITS = [1, 1, 2, 4, 8, 16, 32, 64, 128]
BITS = 10
# top-plate wire, comparator and reset switch, in units; dac_weights at tt gives a 128-unit step of
# 0.2413 V for a 1 V reference, 0.965 of the ideal
TOP_PARASITIC_UNITS = 18.5
MIN_MARGIN_LSB = 0.25
EXTRA = re.compile(r"^([pn])([ab])([0-8])=([-+0-9.eE]+)$")


class ModelError(Exception):
    pass


class ChargeModel:
    def __init__(self, vref, vicm, extra=None, parasitic=TOP_PARASITIC_UNITS):
        self.vref = vref
        self.vicm = vicm
        self.parasitic = parasitic
        self.caps = {(half, bank): list(map(float, GROUP_UNITS)) for half in "pn" for bank in "ab"}
        for (half, bank, index), units in (extra or {}).items():
            self.caps[(half, bank)][index] += units

    def lsb(self):
        return self.vref / 512.0

    # differential input above which the comparator reports 1, for bottom-plate levels (1 at VREF)
    # per half and bank, index 0 the D0 unit
    def threshold(self, levels):
        gain = {}
        offset = {}
        for half, vin_sign in (("p", 1.0), ("n", -1.0)):
            sampled = sum(sum(self.caps[(half, bank)]) for bank in "ab")
            total = sampled + self.parasitic
            driven = sum(units * level for bank in "ab"
                         for units, level in zip(self.caps[(half, bank)], levels[(half, bank)]))
            # top plate: vcm + (driven * vref - sampled * (vicm + sign * vd / 2)) / total
            offset[half] = (driven * self.vref - sampled * self.vicm) / total
            gain[half] = -vin_sign * sampled / (2.0 * total)
        # the decision is 1 where the p top lies below the n top
        return (offset["p"] - offset["n"]) / (gain["n"] - gain["p"])

    # state in which bit decided_below is compared, the bits above it taken from code
    def search_levels(self, code, decided_below, swapped):
        msb_p = [0] * 9
        msb_n = [0] * 9
        if decided_below < 9:
            msb_p = [code >> 9 & 1] * 9
            msb_n = [1 - (code >> 9 & 1)] * 9
        lsb_p = [1] * 9
        lsb_n = [1] * 9
        for index in range(1, 9):
            if index > decided_below:
                lsb_p[index] = code >> index & 1
                lsb_n[index] = 1 - (code >> index & 1)
        if swapped:
            return {("p", "a"): lsb_p, ("p", "b"): msb_p, ("n", "a"): lsb_n, ("n", "b"): msb_n}
        return {("p", "a"): msb_p, ("p", "b"): lsb_p, ("n", "a"): msb_n, ("n", "b"): lsb_n}

    def convert(self, vd, swapped):
        code = 0
        thresholds = []
        for bit in range(BITS - 1, -1, -1):
            level = self.threshold(self.search_levels(code, bit, swapped))
            thresholds.append(level)
            if vd > level:
                code |= 1 << bit
        return code, thresholds

    # threshold between codes k - 1 and k, in the state that decides it
    def transition(self, k, swapped):
        lowest = (k & -k).bit_length() - 1
        return self.threshold(self.search_levels(k, lowest, swapped))

    def check_threshold(self, code):
        levels = self.search_levels(code, 0, False)
        levels[("p", "b")][0] = code & 1
        levels[("n", "b")][0] = 1 - (code & 1)
        return self.threshold(levels)

    def expect(self, vd, corr2=False):
        if corr2:
            return self.expect_corr2(vd)
        code, normal = self.convert(vd, False)
        swapped_code, swapped = self.convert(vd, True)
        check_level = self.check_threshold(code)
        check_ok = (vd > check_level) != bool(code & 1)
        edges = [self.transition(k, True) for k in (code, code + 1) if 0 < k < 1 << BITS]
        levels = normal + swapped + [check_level] + edges
        margin = min(abs(vd - level) for level in levels) / self.lsb()
        if abs(swapped_code - code) > 1:
            raise ModelError(f"input {vd:.6f} V: normal code {code}, swapped {swapped_code}, "
                             "beyond the one-LSB correction")
        if code in (0, (1 << BITS) - 1):
            raise ModelError(f"input {vd:.6f} V: code {code} has no far edge")
        if check_ok:
            total = code + swapped_code
            flag = 0
        else:
            total = 2 * code
            flag = 1
        return {"code": code, "swapped": swapped_code, "dout": total >> 1, "dhalf": total & 1,
                "flag": flag, "margin_lsb": margin}

    # two-LSB mode: cycles 15 to 17 compare at the swapped edges of the bin and one edge beyond it
    def expect_corr2(self, vd):
        top = (1 << BITS) - 1
        code, normal = self.convert(vd, False)
        swapped_code, swapped = self.convert(vd, True)
        check_level = self.check_threshold(code)
        check_ok = (vd > check_level) != bool(code & 1)
        edges = {k: self.transition(k, True) for k in (code, code + 1) if 0 < k <= top}
        lower_above = vd > edges[code] if code > 0 else True
        upper_above = vd > edges[code + 1] if code < top else False
        move = 0
        if lower_above and upper_above:
            move = 1
            if code + 2 <= top:
                edges[code + 2] = self.transition(code + 2, True)
                if vd > edges[code + 2]:
                    move = 2
        elif not lower_above and not upper_above:
            move = -1
            if code - 1 >= 1:
                edges[code - 1] = self.transition(code - 1, True)
                if vd < edges[code - 1]:
                    move = -2
        levels = normal + swapped + [check_level] + list(edges.values())
        margin = min(abs(vd - level) for level in levels) / self.lsb()

        contradict = not lower_above and upper_above
        over_range = not check_ok and code in (0, top)
        if contradict or over_range:
            total = 2 * code
            flag = 1
        else:
            # three comparisons cannot tell C + 2 from C + 3, so the swapped code saturates
            saturated = min(max(swapped_code, code - 2), code + 2)
            if code + move != saturated:
                raise ModelError(f"input {vd:.6f} V: the swapped edges give {code + move}, the swapped "
                                 f"conversion {swapped_code}; the swapped role is not monotonic here")
            total = code + saturated
            flag = 0
        return {"code": code, "swapped": code + move, "dout": total >> 1,
                "dhalf": total & 1, "flag": flag, "margin_lsb": margin}


def parse_extra(items):
    extra = {}
    for item in items:
        match = EXTRA.match(item)
        if not match:
            raise ModelError(f"extra capacitor {item!r} is not GROUP=UNITS, for example pa8=1")
        half, bank, index, units = match.groups()
        key = (half, bank, int(index))
        if key in extra:
            raise ModelError(f"extra capacitor on {item.split('=')[0]} given twice")
        extra[key] = float(units)
    return extra


def environment_value(value, name):
    if value is not None:
        return value
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise ModelError(f"no {name} (--{name} or SIGNOFF_{name.upper()})")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?")
    parser.add_argument("--extra", action="append", default=[])
    parser.add_argument("--vref", type=float)
    parser.add_argument("--vicm", type=float)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--corr2", action="store_true", help="the two-LSB mode, CORR2 high")
    args = parser.parse_args(argv)

    try:
        vref = environment_value(args.vref, "vref")
        vicm = environment_value(args.vicm, "vicm")
        if not vref > 0:
            raise ModelError(f"reference {vref} V is not positive")
        model = ChargeModel(vref, vicm, parse_extra(args.extra))
        table_path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "swap_acts.dat")
        results = conversions(read_table(table_path))
        if len(results) < args.count:
            raise ModelError(f"{len(results)} conversions, {args.count} expected")
        results = results[:args.count]
        expected = [model.expect(result["vd"], args.corr2) for result in results]
    except (ModelError, TableError) as error:
        print(f"swap_acts: {error}", file=sys.stderr)
        return 2

    narrow = [number for number, item in enumerate(expected, start=1) if item["margin_lsb"] < MIN_MARGIN_LSB]
    if narrow:
        print(f"swap_acts: conversions {narrow} lie within {MIN_MARGIN_LSB} LSB of a threshold", file=sys.stderr)
        return 2

    reach = 2 if args.corr2 else 1
    moves = [item["swapped"] - item["code"] for item in expected if not (args.corr2 and item["flag"])]
    if reach not in moves or -reach not in moves:
        print(f"swap_acts: the inputs do not move the swapped code {reach} up and {reach} down", file=sys.stderr)
        return 2

    mismatches = 0
    for number, (result, item) in enumerate(zip(results, expected), start=1):
        wrong = (result["code"], result["half"], result["flag"]) != (item["dout"], item["dhalf"], item["flag"])
        mismatches += wrong
        print(f"conversion {number}: vd {result['vd'] * 1e3:9.3f} mV  normal {item['code']:4d}  swapped "
              f"{item['swapped']:4d}  margin {item['margin_lsb']:.2f} LSB  expected {item['dout']:4d} "
              f"{item['dhalf']} {item['flag']}  got {result['code']:4d} {result['half']} {result['flag']}"
              f"{'  wrong' if wrong else ''}")
    print(f"swapped_above = {sum(move > 0 for move in moves)}")
    print(f"swapped_below = {sum(move < 0 for move in moves)}")
    if args.corr2:
        print(f"swapped_two_above = {moves.count(2)}")
        print(f"swapped_two_below = {moves.count(-2)}")
    print(f"mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
