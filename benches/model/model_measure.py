#!/usr/bin/env python3
import math

import numpy

COLUMNS = ["index", "vin_diff_v", "code", "dout", "dhalf", "flag", "d0_input_mv", "swapped_search"]
INTEGERS = ("index", "code", "dout", "dhalf", "flag", "swapped_search")


class MeasureError(Exception):
    pass


def read_conversions(path):
    """One record a conversion, as the model's testbench writes them."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} holds no conversion")
    records = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        record = dict(zip(COLUMNS, values))
        for name in INTEGERS:
            if not math.isfinite(record[name]) or record[name] != int(record[name]):
                raise MeasureError(f"{path}:{number}: {name} is not an integer")
            record[name] = int(record[name])
        if not (0 <= record["code"] <= 1023 and 0 <= record["dout"] <= 1023 and 0 <= record["swapped_search"] <= 1023
                and record["dhalf"] in (0, 1) and record["flag"] in (0, 1)):
            raise MeasureError(f"{path}:{number}: code, dout, dhalf, flag or swapped_search out of range")
        records.append(record)
    return records


def output_lsb(record):
    return record["dout"] + record["dhalf"] / 2.0


def flag_rate(records):
    if not records:
        raise MeasureError("no conversions")
    return sum(record["flag"] for record in records) / len(records)


def swapped_code(record):
    """C' as the output gives it, S - C; a flagged conversion has none."""
    if record["flag"]:
        return None
    return 2 * record["dout"] + record["dhalf"] - record["code"]


def correction_counts(records, reach):
    """Counts of a record's conversions by what the correction did.

    corrected: FLAG low and C' != C. at_reach: |C' - C| equals the reach of the mode (1 or 2).
    saturated: at the reach, with the swapped role's own code further out on the same side.
    missed: C' is not the swapped role's own code held to the reach, as where that role is not monotonic.
    beyond_two: |C' - C| above 2, which no mode can give. flagged: FLAG high.
    """
    if reach not in (1, 2):
        raise MeasureError(f"a reach of {reach} codes; the modes reach 1 or 2")
    if not records:
        raise MeasureError("no conversions")
    counts = {"conversions": len(records), "corrected": 0, "at_reach": 0, "reach_two": 0, "saturated": 0,
              "missed": 0, "beyond_two": 0, "flagged": 0}
    for record in records:
        swapped = swapped_code(record)
        if swapped is None:
            counts["flagged"] += 1
            continue
        step = swapped - record["code"]
        own = record["swapped_search"] - record["code"]
        counts["corrected"] += step != 0
        counts["reach_two"] += abs(step) == 2
        counts["beyond_two"] += abs(step) > 2
        counts["missed"] += step != max(-reach, min(reach, own))
        if abs(step) == reach:
            counts["at_reach"] += 1
            counts["saturated"] += step * own > 0 and abs(own) > reach
    return counts


# coherent sampling, so a rectangular window leaves the tone in one bin
def power_spectrum(values, signal_bin):
    samples = numpy.asarray(values, dtype=float)
    count = len(samples)
    if count < 64:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if not 0 < signal_bin < count // 2:
        raise MeasureError(f"signal bin {signal_bin} outside the spectrum of {count} samples")
    if math.gcd(signal_bin, count) != 1:
        raise MeasureError(f"bin {signal_bin} and {count} samples are not coprime, so the codes repeat")
    return numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2


def sndr_db(values, signal_bin):
    power = power_spectrum(values, signal_bin)
    count = len(values)
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if count % 2 == 0:
        # the Nyquist bin of rfft is counted once, the others stand for two
        rest -= power[-1] / 2
    if signal <= 0 or rest <= 0:
        raise MeasureError("no signal or no noise in the spectrum")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(values, full_scale_lsb=1024.0):
    samples = numpy.asarray(values, dtype=float)
    amplitude = numpy.abs(numpy.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    reference = full_scale_lsb / 2
    return 20 * numpy.log10(numpy.maximum(amplitude, 1e-12) / reference)


def first_reaching(inputs, outputs, level):
    reached = numpy.nonzero(outputs >= level - 1e-9)[0]
    first = reached[0]
    return (inputs[first - 1] + inputs[first]) / 2 if first > 0 else inputs[0]


def transitions(inputs, outputs, averaged=False):
    """Input level of every code transition of a rising ramp, by the first input that reaches the code.

    The corrected output is the mean of two codes, so a transition may come in two half steps; with
    averaged, the transition to code k is the mean of the levels that reach k - 1/2 and k.
    """
    order = numpy.argsort(inputs)
    inputs = numpy.asarray(inputs, dtype=float)[order]
    outputs = numpy.asarray(outputs, dtype=float)[order]
    if len(inputs) < 2:
        raise MeasureError("a ramp needs more than one conversion")
    levels = numpy.arange(math.floor(outputs.min()) + 1, math.floor(outputs.max()) + 1)
    found = []
    for level in levels:
        if averaged:
            found.append((first_reaching(inputs, outputs, level - 0.5) + first_reaching(inputs, outputs, level)) / 2)
        else:
            found.append(first_reaching(inputs, outputs, level))
    return levels, numpy.asarray(found)


def inl_lsb(inputs, outputs, lsb_volts, averaged=False):
    """INL at every transition in LSB, after a least-squares line through the transitions."""
    levels, found = transitions(inputs, outputs, averaged)
    if len(levels) < 3:
        raise MeasureError("too few transitions for a line fit")
    slope, intercept = numpy.polyfit(levels, found, 1)
    return levels, (found - (slope * levels + intercept)) / lsb_volts


def inl_figures(inputs, codes, corrected, lsb_volts):
    """Peak and rms INL of the search code C and of the corrected output (C + C') / 2."""
    _, raw = inl_lsb(inputs, codes, lsb_volts)
    _, fixed = inl_lsb(inputs, corrected, lsb_volts, averaged=True)
    return {
        "raw_peak": float(numpy.abs(raw).max()),
        "corrected_peak": float(numpy.abs(fixed).max()),
        "raw_rms": float(numpy.sqrt(numpy.mean(raw ** 2))),
        "corrected_rms": float(numpy.sqrt(numpy.mean(fixed ** 2))),
    }


def static_figures(inputs, outputs, lsb_volts, mid_code=512):
    """Offset and gain error after a least-squares line through the transitions, peak DNL and missing codes.

    The transition to code k lies ideally at (k - mid_code) LSB. Both errors are taken at the output, after
    a line fitted through the transitions: the offset is the output's shift at zero input, and the gain
    error the output's span over the full scale less 1024 LSB. A code that no input of the ramp reaches
    has width 0 and counts as missing.
    """
    levels, found = transitions(inputs, outputs)
    if len(levels) < 3:
        raise MeasureError("too few transitions for a line fit")
    slope, intercept = numpy.polyfit(levels, found, 1)
    widths = numpy.diff(found) / lsb_volts
    return {
        "offset": float(-(slope * mid_code + intercept) / slope),
        "gain": float((lsb_volts / slope - 1) * 1024),
        "dnl_peak": float(numpy.abs(widths - 1).max()),
        "missing": int(numpy.count_nonzero(widths <= 1e-9)),
    }


def sfdr_db(values, signal_bin):
    """Signal over the largest other bin of the spectrum, in dB, DC left out."""
    power = power_spectrum(values, signal_bin)
    others = numpy.delete(power[1:], signal_bin - 1)
    if power[signal_bin] <= 0 or others.max() <= 0:
        raise MeasureError("no signal or no spur in the spectrum")
    return 10 * math.log10(power[signal_bin] / others.max())


def enob_bits(sndr):
    return (sndr - 1.76) / 6.02


def median_figures(per_seed):
    """Medians over seeds of each INL figure, and of the peak-INL gain raw_peak - corrected_peak."""
    if not per_seed:
        raise MeasureError("no seeds")
    names = ["raw_peak", "corrected_peak", "raw_rms", "corrected_rms"]
    medians = {name: float(numpy.median([figures[name] for figures in per_seed])) for name in names}
    medians["gain"] = float(numpy.median([figures["raw_peak"] - figures["corrected_peak"] for figures in per_seed]))
    return medians


def worst(values, pick):
    """The worst of named values: pick is min or max; returns (name, value)."""
    if not values:
        raise MeasureError("nothing to pick from")
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
