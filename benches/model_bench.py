#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import model_measure

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_SOURCES = ["rtl/sar_ctrl.sv", "model/sar_analog.sv", "model/sar_adc_model.sv", "model/tb_model.sv"]
EIGHT_CODES = [51, 204, 358, 511, 512, 665, 819, 972]
SEEDS = 20
CONVERSIONS = 4096
# odd and prime, so every conversion of the record lands on its own phase
SINE_CYCLES = 2039
AMPLITUDE_V = 0.98
RAMP_STEPS_PER_LSB = 8
FAST_PERIOD = 62.5e-9


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off command: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, float(os.environ["SIGNOFF_VREF"])


def run(command, log, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BenchError(f"{command[0]} failed ({result.returncode}), end of {log}:\n" + "\n".join(tail))


# block simulations at this corner; their figures are printed with the bench's
def block_parameters(folder, mode, parts, seeds):
    params = folder / f"{mode}.params"
    command = [sys.executable, str(BENCHES / "model_blocks.py"), "--mode", mode, "--parts", ",".join(parts),
               "--seeds", str(seeds), "--out", str(params)]
    log = folder / f"blocks_{mode}.log"
    run(command, log)
    print(Path(log).read_text(), end="")
    return params


def with_zeros(params, names, reason):
    """Parameters that this bench leaves out on purpose, written as zeros so the model still reads every name."""
    text = params.read_text()
    present = {line.split()[0] for line in text.splitlines() if line.strip()}
    added = [name for name in names if name not in present]
    with open(params, "a") as handle:
        for name in added:
            handle.write(f"{name} 0\n")
    if added:
        print(f"note: {', '.join(added)} set to 0, {reason}")


# Verilator runs a record in a tenth of a second where Icarus takes six, and gives the same codes
def compile_model(folder):
    build = folder / "model_build"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    run(["verilator", "--binary", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "tb_model",
         "--Mdir", str(build), "-o", "model"] + sources, folder / "verilator.log")
    return build / "model"


def simulate(binary, folder, name, options):
    out = folder / f"{name}.txt"
    arguments = [f"+{key}={value}" for key, value in options.items()] + [f"+out={out}"]
    run([str(binary)] + arguments, folder / f"{name}.log")
    return model_measure.read_conversions(out)


def sine(binary, folder, params, mode, seed, noise=True):
    records = simulate(binary, folder, f"sine_{mode}_{seed}", {
        "params": params, "seed": seed, "mode": mode, "swap": 1, "noise": int(noise), "mismatch": 1,
        "stimulus": "sine", "conversions": CONVERSIONS, "cycles": SINE_CYCLES, "amplitude": AMPLITUDE_V})
    if len(records) != CONVERSIONS:
        raise BenchError(f"seed {seed}: {len(records)} conversions, {CONVERSIONS} expected")
    return records


def spectrum_bench(mode):
    folder, vref = environment()
    started = time.process_time()
    # the fit of the tracking error is held to sines near Nyquist in fast mode, where it matters
    parts = ["weights", "comparator", "offsets", "sampled", "track", "leak"]
    if mode == "fast":
        parts.append("track_check")
    params = block_parameters(folder, mode, parts, SEEDS)
    binary = compile_model(folder)

    sndr = {}
    flags = {}
    for seed in range(1, SEEDS + 1):
        records = sine(binary, folder, params, mode, seed)
        sndr[seed] = model_measure.sndr_db([model_measure.output_lsb(r) for r in records], SINE_CYCLES)
        flags[seed] = model_measure.flag_rate(records)
        print(f"seed {seed:2d}: sndr {sndr[seed]:6.2f} dB  flag rate {100 * flags[seed]:5.2f} %")

    seed, worst = model_measure.worst(sndr, min)
    rate = statistics.mean(flags.values())
    fin_khz = SINE_CYCLES / CONVERSIONS / (16 * period(mode)) / 1e3
    print(f"note: {CONVERSIONS} conversions a seed, {fin_khz:.1f} kHz, {AMPLITUDE_V} V differential peak, "
          f"worst of seeds 1 to {SEEDS} is seed {seed}")
    print(f"input_khz = {fin_khz:.3f}")
    print(f"sndr_db = {worst:.3f}")
    print(f"sndr_median_db = {statistics.median(sndr.values()):.3f}")
    print(f"flag_rate_pct = {100 * rate:.3f}")
    print(f"flag_rate_max_pct = {100 * max(flags.values()):.3f}")
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


def period(mode):
    return FAST_PERIOD if mode == "fast" else 10 * FAST_PERIOD


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def ramp_inputs(vref):
    lsb = vref / 512
    count = int(round((2 * vref - 4 * lsb) / lsb * RAMP_STEPS_PER_LSB))
    return [-vref + 2 * lsb + index * lsb / RAMP_STEPS_PER_LSB for index in range(count + 1)]


def inl_bench():
    folder, vref = environment()
    started = time.process_time()
    params = block_parameters(folder, "fast", ["weights", "track", "leak"], 0)
    offsets = [f"cmp_offset_seed_{seed}" for seed in range(1, SEEDS + 1)]
    with_zeros(params, ["cmp_noise_mv", "cmp_offset_mv", "cmp_offset_slope", "cmp_offset_cm_v", "sampled_noise_mv",
                        "reset_offset_mv"] + offsets,
               "because the bench is noise-free and an offset moves no transition against another")
    binary = compile_model(folder)
    inputs = ramp_inputs(vref)
    points = folder / "ramp.points"
    points.write_text("".join(f"{value:.9f}\n" for value in inputs))

    lsb = vref / 512
    gains, raw_peaks, fixed_peaks, raw_rms, fixed_rms = {}, [], [], [], []
    for seed in range(1, SEEDS + 1):
        records = simulate(binary, folder, f"ramp_{seed}", {
            "params": params, "seed": seed, "mode": "fast", "swap": 1, "noise": 0, "mismatch": 1,
            "stimulus": "points", "points": points})
        if len(records) != len(inputs):
            raise BenchError(f"seed {seed}: {len(records)} conversions, {len(inputs)} expected")
        figures = model_measure.inl_figures([r["vin_diff_v"] for r in records], [r["code"] for r in records],
                                            [model_measure.output_lsb(r) for r in records], lsb)
        gains[seed] = figures["raw_peak"] - figures["corrected_peak"]
        raw_peaks.append(figures["raw_peak"])
        fixed_peaks.append(figures["corrected_peak"])
        raw_rms.append(figures["raw_rms"])
        fixed_rms.append(figures["corrected_rms"])
        print(f"seed {seed:2d}: peak INL {figures['raw_peak']:.3f} LSB raw, {figures['corrected_peak']:.3f} corrected;"
              f" rms {figures['raw_rms']:.3f} and {figures['corrected_rms']:.3f};"
              f" flag rate {100 * model_measure.flag_rate(records):.2f} %")

    print(f"note: noise-free ramp of {RAMP_STEPS_PER_LSB} points an LSB, INL after a least-squares line, "
          f"seeds 1 to {SEEDS}")
    print(f"inl_gain_lsb = {statistics.median(gains.values()):.4f}")
    print(f"inl_raw_peak_median_lsb = {statistics.median(raw_peaks):.4f}")
    print(f"inl_corrected_peak_median_lsb = {statistics.median(fixed_peaks):.4f}")
    print(f"static_raw_rms_median_lsb = {statistics.median(raw_rms):.4f}")
    print(f"static_corrected_rms_median_lsb = {statistics.median(fixed_rms):.4f}")
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


def inline(path, seen=()):
    """A deck's text with its relative includes written out, so it runs from the bench's own folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith(("/", "$", "{")):
            target = (Path(path).parent / match.group(1)).resolve()
            if target in seen:
                raise BenchError(f"{target} includes itself")
            lines.append(inline(target, seen + (target,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def transistor_deck(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = inline(BENCHES / "agree.sp")
    text = text.replace("{header}", header).replace("{netlist}", netlist)
    deck = folder / "agree_transistors.sp"
    deck.write_text(text + "\n")
    return deck


# input at the comparator when it decides D0: the falling clock edge in cycle 12 of each conversion
def d0_inputs(table, first, count, clock_period):
    times = table["time"]
    found = []
    for number in range(count):
        when = first + (16 * number + 12.5) * clock_period
        index = next((i for i, moment in enumerate(times) if moment >= when), None)
        if index is None or index == 0:
            raise BenchError(f"no sample of the top plates at {when:.4g} s")
        share = (when - times[index - 1]) / (times[index] - times[index - 1])
        difference = [table["xadc.topp"][k] - table["xadc.topn"][k] for k in (index - 1, index)]
        found.append(1e3 * (difference[0] + share * (difference[1] - difference[0])))
    return found


def agree_bench():
    import eight_point_error

    folder, vref = environment()
    started = time.process_time()

    deck = transistor_deck(folder)
    run(["ngspice", "-b", str(deck)], folder / "agree_transistors.log", cwd=folder)
    log = (folder / "agree_transistors.log").read_text()
    first = re.search(r"^t_first\s*=\s*(\S+)", log, re.MULTILINE)
    if not first:
        raise BenchError("the transistor run printed no t_first")
    table = eight_point_error.read_table(folder / "eight_point.dat", eight_point_error.COLUMNS + ["xadc.topp", "xadc.topn"])
    transistors = eight_point_error.conversions(table)[:len(EIGHT_CODES)]
    if len(transistors) != len(EIGHT_CODES):
        raise BenchError(f"the transistor run gave {len(transistors)} conversions")
    transistor_d0 = d0_inputs(table, float(first.group(1)), len(EIGHT_CODES), FAST_PERIOD)

    params = block_parameters(folder, "fast", ["weights", "offsets", "track", "leak"], 0)
    with_zeros(params, ["cmp_noise_mv", "sampled_noise_mv"], "because transistors make no noise in a transient")
    binary = compile_model(folder)
    points = folder / "eight.points"
    points.write_text("".join(f"{(code - 511.5) * vref / 512:.9f}\n" for code in EIGHT_CODES))
    model = simulate(binary, folder, "eight", {
        "params": params, "seed": 0, "mode": "fast", "swap": 1, "noise": 0, "mismatch": 0,
        "stimulus": "points", "points": points})
    if len(model) != len(EIGHT_CODES):
        raise BenchError(f"the model gave {len(model)} conversions")

    differences = []
    for code, device, record, device_d0 in zip(EIGHT_CODES, transistors, model, transistor_d0):
        device_value = device["code"] + device["half"] / 2
        model_value = model_measure.output_lsb(record)
        differences.append(abs(device_value - model_value))
        print(f"code {code:4d}: transistors {device_value:6.1f} flag {device['flag']}  model {model_value:6.1f}"
              f" flag {record['flag']}  comparator input at D0 {device_d0:8.3f} mV transistors,"
              f" {record['d0_input_mv']:8.3f} mV model")
    for code, device_d0, record in zip(EIGHT_CODES, transistor_d0, model):
        print(f"d0_transistors_mv_{code} = {device_d0:.4f}")
        print(f"d0_model_mv_{code} = {record['d0_input_mv']:.4f}")
    print(f"d0_max_diff_mv = {max(abs(a - r['d0_input_mv']) for a, r in zip(transistor_d0, model)):.4f}")
    print(f"max_diff_lsb = {max(differences):g}")
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["fast", "slow", "inl", "agree"])
    args = parser.parse_args(argv)
    try:
        if args.bench in ("fast", "slow"):
            spectrum_bench(args.bench)
        elif args.bench == "inl":
            inl_bench()
        else:
            agree_bench()
    except (BenchError, model_measure.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
