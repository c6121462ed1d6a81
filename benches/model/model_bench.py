#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import model_measure

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
MODEL_SOURCES = ["rtl/sar_ctrl.sv", "model/sar_analog.sv", "model/sar_adc_model.sv", "model/tb_model.sv"]
EIGHT_CODES = [51, 204, 358, 511, 512, 665, 819, 972]
SEEDS = 20
CONVERSIONS = 4096
# odd and prime, so every conversion of the record lands on its own phase
SINE_CYCLES = 2039
AMPLITUDE_V = 0.98
# With 8 points an LSB each transition lay within 1/16 LSB, which moved the median INL gain by up to
# 0.04 LSB; 32 and 64 points agree within 0.002 LSB.
RAMP_STEPS_PER_LSB = 32
FAST_PERIOD = 62.5e-9
CYCLES = 16


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    swap: int
    corr2: int
    suffix: str
    reach: int
    about: str

    def figure(self, base, unit=None):
        return f"{base}{self.suffix}" + (f"_{unit}" if unit else "")

    def cycles(self):
        return CYCLES + self.corr2


# the one-LSB mode keeps the figure names of the locked rows
SETTINGS = [
    Setting("swap_off", 0, 0, "_swap_off", 1, "SWAP_EN low"),
    Setting("one_lsb", 1, 0, "", 1, "one-LSB mode"),
    Setting("corr2", 1, 1, "_corr2", 2, "CORR2 high"),
]

# bank errors on group a8 in units of the array, a 512th of a half, on the p half alone or on both halves
BANK_ERRORS = [1.0, -1.0, 1.5, -1.5]
BANK_HALVES = {"one": ["p"], "both": ["p", "n"]}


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
    command = [sys.executable, str(BENCHES / "model" / "model_blocks.py"), "--mode", mode, "--parts", ",".join(parts),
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


def record_name(kind, setting, *parts):
    """The one-LSB records keep the names that the datasheet's plots read."""
    middle = "" if setting.name == "one_lsb" else f"_{setting.name}"
    return f"{kind}{middle}_" + "_".join(str(part) for part in parts)


def sine(binary, folder, params, mode, seed, setting):
    records = simulate(binary, folder, record_name("sine", setting, mode, seed), {
        "params": params, "seed": seed, "mode": mode, "swap": setting.swap, "corr2": setting.corr2, "noise": 1,
        "mismatch": 1, "stimulus": "sine", "conversions": CONVERSIONS, "cycles": SINE_CYCLES,
        "amplitude": AMPLITUDE_V})
    if len(records) != CONVERSIONS:
        raise BenchError(f"seed {seed}: {len(records)} conversions, {CONVERSIONS} expected")
    return records


def input_khz(mode, setting):
    return SINE_CYCLES / CONVERSIONS / (setting.cycles() * period(mode)) / 1e3


def spectrum_bench(mode):
    folder, vref = environment()
    started = time.process_time()
    # the fit of the tracking error is held to sines near Nyquist in fast mode, where it matters
    parts = ["weights", "comparator", "offsets", "sampled", "track", "leak"]
    if mode == "fast":
        parts.append("track_check")
    params = block_parameters(folder, mode, parts, SEEDS)
    binary = compile_model(folder)

    for setting in SETTINGS:
        sndr, flags, counts = {}, {}, []
        sfdr = {}
        for seed in range(1, SEEDS + 1):
            records = sine(binary, folder, params, mode, seed, setting)
            outputs = [model_measure.output_lsb(r) for r in records]
            sndr[seed] = model_measure.sndr_db(outputs, SINE_CYCLES)
            sfdr[seed] = model_measure.sfdr_db(outputs, SINE_CYCLES)
            flags[seed] = model_measure.flag_rate(records)
            counts.append(model_measure.correction_counts(records, setting.reach))
            print(f"{setting.name} seed {seed:2d}: sndr {sndr[seed]:6.2f} dB  flag rate {100 * flags[seed]:5.2f} %"
                  f"  corrected {counts[-1]['corrected']:4d}  at C +- 2 {counts[-1]['reach_two']}"
                  f"  saturated {counts[-1]['saturated']}")
        seed, worst = model_measure.worst(sndr, min)
        total = sum_counts(counts)
        print(f"note: {setting.about}, {CONVERSIONS} conversions a seed in {setting.cycles()} cycles each, "
              f"{input_khz(mode, setting):.1f} kHz, {AMPLITUDE_V} V differential peak, worst of seeds 1 to {SEEDS} "
              f"is seed {seed}")
        if setting.name != "swap_off":
            print(f"{setting.figure('input', 'khz')} = {input_khz(mode, setting):.3f}")
        print(f"{setting.figure('sndr', 'db')} = {worst:.3f}")
        print(f"{setting.figure('sndr_median', 'db')} = {statistics.median(sndr.values()):.3f}")
        print(f"{setting.figure('sfdr', 'db')} = {min(sfdr.values()):.3f}")
        print(f"{setting.figure('sfdr_median', 'db')} = {statistics.median(sfdr.values()):.3f}")
        print(f"{setting.figure('enob', 'bits')} = {model_measure.enob_bits(worst):.3f}")
        print(f"{setting.figure('enob_median', 'bits')} = {model_measure.enob_bits(statistics.median(sndr.values())):.3f}")
        print(f"{setting.figure('flag_rate', 'pct')} = {100 * statistics.mean(flags.values()):.3f}")
        print(f"{setting.figure('flag_rate_max', 'pct')} = {100 * max(flags.values()):.3f}")
        print_counts(setting, total)
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


def sum_counts(counts):
    return {name: sum(count[name] for count in counts) for name in counts[0]}


def print_counts(setting, total):
    print(f"{setting.figure('corrected', 'pct')} = {100 * total['corrected'] / total['conversions']:.3f}")
    print(f"{setting.figure('reach_two')} = {total['reach_two']}")
    if setting.swap:
        print(f"{setting.figure('saturated')} = {total['saturated']}")


def period(mode):
    return FAST_PERIOD if mode == "fast" else 10 * FAST_PERIOD


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def ramp_inputs(vref):
    lsb = vref / 512
    count = int(round((2 * vref - 4 * lsb) / lsb * RAMP_STEPS_PER_LSB))
    return [-vref + 2 * lsb + index * lsb / RAMP_STEPS_PER_LSB for index in range(count + 1)]


def ramp_records(binary, folder, params, points, count, name, seed, setting, mode="fast"):
    records = simulate(binary, folder, name, {
        "params": params, "seed": seed, "mode": mode, "swap": setting.swap, "corr2": setting.corr2, "noise": 0,
        "mismatch": int(seed > 0), "stimulus": "points", "points": points})
    if len(records) != count:
        raise BenchError(f"{name}: {len(records)} conversions, {count} expected")
    return records


def ramp_figures(records, lsb):
    return model_measure.inl_figures([r["vin_diff_v"] for r in records], [r["code"] for r in records],
                                     [model_measure.output_lsb(r) for r in records], lsb)


def bank_error_params(params, path, halves, error):
    """A copy of the parameter file at path with error units of the array added to group a8 of each given half.

    The file gives weights in kit units, and a half holds 512 units of the array, wiring included, so one
    unit of the array is a 512th of the half's weights.
    """
    text = params.read_text()
    weights = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("weight_"):
            weights[fields[0]] = float(fields[1])
    lines, changed = [], set()
    for line in text.splitlines():
        fields = line.split()
        half = fields[0][len("weight_")] if fields and fields[0].startswith("weight_") else None
        if len(fields) == 2 and half in halves and fields[0] == f"weight_{half}_a8":
            units = [weights.get(f"weight_{half}_{bank}{group}") for bank in "ab" for group in range(9)]
            if None in units:
                raise BenchError(f"{params} lacks a group of half {half}")
            line = f"{fields[0]} {float(fields[1]) + error * sum(units) / 512:.9g}"
            changed.add(fields[0])
        lines.append(line)
    if len(changed) != len(halves):
        raise BenchError(f"{params} lacks group a8 of half {', '.join(halves)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def bank_case_name(where, error):
    return f"{where}_{'plus' if error > 0 else 'minus'}_{abs(error):.1f}".replace(".", "_")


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

    print(f"note: noise-free ramp of {RAMP_STEPS_PER_LSB} points an LSB, {len(inputs)} conversions, INL after a "
          f"least-squares line, seeds 1 to {SEEDS}")
    for setting in SETTINGS:
        per_seed, counts = [], []
        for seed in range(1, SEEDS + 1):
            records = ramp_records(binary, folder, params, points, len(inputs), record_name("ramp", setting, seed),
                                   seed, setting)
            figures = ramp_figures(records, lsb)
            per_seed.append(figures)
            counts.append(model_measure.correction_counts(records, setting.reach))
            print(f"{setting.name} seed {seed:2d}: peak INL {figures['raw_peak']:.3f} LSB raw,"
                  f" {figures['corrected_peak']:.3f} corrected; rms {figures['raw_rms']:.3f} and"
                  f" {figures['corrected_rms']:.3f}; flag rate {100 * model_measure.flag_rate(records):.2f} %;"
                  f" at C +- 2 {counts[-1]['reach_two']}, saturated {counts[-1]['saturated']}")
        medians = model_measure.median_figures(per_seed)
        total = sum_counts(counts)
        print(f"{setting.figure('inl_gain', 'lsb')} = {medians['gain']:.4f}")
        print(f"{setting.figure('inl_raw_peak_median', 'lsb')} = {medians['raw_peak']:.4f}")
        print(f"{setting.figure('inl_corrected_peak_median', 'lsb')} = {medians['corrected_peak']:.4f}")
        print(f"{setting.figure('static_raw_rms_median', 'lsb')} = {medians['raw_rms']:.4f}")
        print(f"{setting.figure('static_corrected_rms_median', 'lsb')} = {medians['corrected_rms']:.4f}")
        print(f"{setting.figure('ramp_flag_rate', 'pct')} = {100 * total['flagged'] / total['conversions']:.3f}")
        print_counts(setting, total)
        if setting.swap:
            print(f"{setting.figure('missed')} = {total['missed']}")

    bank_table(binary, folder, params, points, inputs, lsb)
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


def static_bench():
    """Offset error, gain error, DNL and missing codes over the mismatch seeds, in both modes."""
    folder, vref = environment()
    started = time.process_time()
    lsb = vref / 512
    inputs = ramp_inputs(vref)
    points = folder / "ramp.points"
    points.write_text("".join(f"{value:.9f}\n" for value in inputs))
    setting = SETTINGS[1]
    print(f"note: noise-free ramp of {RAMP_STEPS_PER_LSB} points an LSB, {len(inputs)} conversions, {setting.about},"
          f" seeds 1 to {SEEDS} with each seed's comparator offset, line fitted through the transitions")
    for mode in ("fast", "slow"):
        params = block_parameters(folder, mode, ["weights", "offsets", "track", "leak"], SEEDS)
        with_zeros(params, ["cmp_noise_mv", "sampled_noise_mv"], "because the ramp is noise-free")
        binary = compile_model(folder)
        per_seed = []
        for seed in range(SEEDS + 1):
            records = ramp_records(binary, folder, params, points, len(inputs), f"static_{mode}_{seed}", seed,
                                   setting, mode)
            figures = model_measure.static_figures([r["vin_diff_v"] for r in records], [r["dout"] for r in records],
                                                   lsb)
            if seed == 0:
                for name in ("offset", "gain"):
                    print(f"{name}_error_{mode}_nominal_lsb = {figures[name]:.4f}")
                continue
            per_seed.append(figures)
            print(f"{mode} seed {seed:2d}: offset {figures['offset']:+.3f} LSB, gain {figures['gain']:+.3f} LSB,"
                  f" peak DNL {figures['dnl_peak']:.3f} LSB, missing codes {figures['missing']}")
        for name in ("offset", "gain"):
            values = [figures[name] for figures in per_seed]
            print(f"{name}_error_{mode}_mean_lsb = {statistics.mean(values):.4f}")
            print(f"{name}_error_{mode}_sigma_lsb = {statistics.stdev(values):.4f}")
        print(f"dnl_peak_{mode}_median_lsb = {statistics.median(f['dnl_peak'] for f in per_seed):.4f}")
        print(f"dnl_peak_{mode}_worst_lsb = {max(f['dnl_peak'] for f in per_seed):.4f}")
        print(f"missing_codes_{mode} = {sum(f['missing'] for f in per_seed)}")
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


# known bank errors on the nominal array, noise-free, with no mismatch
def bank_table(binary, folder, params, points, inputs, lsb):
    cases = [("none", 0.0, [])] + [(bank_case_name(where, error), error, halves)
                                   for where, halves in BANK_HALVES.items() for error in BANK_ERRORS]
    print("note: bank errors on group a8, nominal array, shares of the ramp's conversions in %: corrected (FLAG low,"
          " C' != C), saturated (C' at the reach, the swapped role's own code further), missed (FLAG low, C' not the"
          " swapped role's own code held to the reach), flagged; peak INL of the corrected output in LSB")
    for name, error, halves in cases:
        case_params = bank_error_params(params, folder / f"bank_{name}.params", halves, error) if halves else params
        for setting in SETTINGS:
            records = ramp_records(binary, folder, case_params, points, len(inputs),
                                   record_name("bank", setting, name), 0, setting)
            counts = model_measure.correction_counts(records, setting.reach)
            peak = ramp_figures(records, lsb)["corrected_peak"]
            # with SWAP_EN low the swapped role's code is not measured
            keys = ("corrected", "saturated", "missed", "flagged") if setting.swap else ("corrected", "flagged")
            shares = {key: 100 * counts[key] / counts["conversions"] for key in keys}
            listed = "  ".join(f"{key} {value:6.2f}" for key, value in shares.items())
            print(f"bank {name:14s} {setting.name:8s}: {listed}  peak INL {peak:.3f}")
            for key, value in shares.items():
                print(f"bank_{name}_{key}{setting.suffix}_pct = {value:.3f}")
            print(f"bank_{name}_peak_inl{setting.suffix}_lsb = {peak:.4f}")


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


def transistor_deck(folder, name):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = inline(BENCHES / "converter" / name)
    text = text.replace("{header}", header).replace("{netlist}", netlist)
    deck = folder / f"{Path(name).stem}_transistors.sp"
    deck.write_text(text + "\n")
    return deck


# input at the comparator when it decides D0: the falling clock edge in cycle 12 of each conversion
def d0_inputs(table, first, count, clock_period, cycles=CYCLES):
    times = table["time"]
    found = []
    for number in range(count):
        when = first + (cycles * number + 12.5) * clock_period
        index = next((i for i, moment in enumerate(times) if moment >= when), None)
        if index is None or index == 0:
            raise BenchError(f"no sample of the top plates at {when:.4g} s")
        share = (when - times[index - 1]) / (times[index] - times[index - 1])
        difference = [table["xadc.topp"][k] - table["xadc.topn"][k] for k in (index - 1, index)]
        found.append(1e3 * (difference[0] + share * (difference[1] - difference[0])))
    return found


LOG_FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                         r"no such vector|cannot|fatal", re.IGNORECASE)
LOG_VALUE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
USAGE = {"tran_iterations": "Transient iterations", "tran_points": "Transient timepoints",
         "analysis_s": "Total analysis time (seconds)"}


def read_transistor_log(text):
    """The figures that the eight-point deck prints: power_uw and t_first, each once, and its rusage counts.

    Any line of an ngspice error fails, as it voids a deck bench's run.
    """
    values, lines = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if LOG_FAILURE.search(line):
            raise BenchError(f"transistor run, log line {number}: {line.strip()}")
        match = LOG_VALUE.match(line)
        if match and match.group(1).lower() in ("power_uw", "t_first"):
            name = match.group(1).lower()
            if name in values:
                raise BenchError(f"transistor run printed {name} twice")
            try:
                values[name] = float(match.group(2))
            except ValueError:
                raise BenchError(f"transistor run, log line {number}: {name} is not a number")
            if not math.isfinite(values[name]):
                raise BenchError(f"transistor run printed {name} = {values[name]}")
            lines[name] = line.strip()
        for key, label in USAGE.items():
            if line.strip().startswith(label):
                try:
                    values[key] = float(line.split("=")[1])
                except (IndexError, ValueError):
                    raise BenchError(f"transistor run, log line {number}: {line.strip()}")
    missing = [name for name in ["power_uw", "t_first"] + list(USAGE) if name not in values]
    if missing:
        raise BenchError(f"the transistor run printed no {', '.join(missing)}")
    return values, lines


def transistor_part(folder, vref):
    """The eight-point deck on transistors from power-up, printed as the deck and its post printed it."""
    sys.path.insert(0, str(BENCHES / "converter"))
    import eight_point_error

    deck = transistor_deck(folder, "eight_fast.sp")
    log = folder / "eight_fast_transistors.log"
    run(["ngspice", "-b", str(deck)], log, cwd=folder)
    values, lines = read_transistor_log(log.read_text())
    table_path = folder / "eight_point.dat"
    if eight_point_error.main([str(table_path), "--vref", repr(vref), "--count", str(len(EIGHT_CODES))]) != 0:
        raise BenchError(f"the transistor run's table {table_path} gave no eight conversions")
    print(lines["power_uw"])
    try:
        table = eight_point_error.read_table(table_path, eight_point_error.COLUMNS + ["xadc.topp", "xadc.topn"])
        conversions = eight_point_error.conversions(table)[:len(EIGHT_CODES)]
    except eight_point_error.TableError as error:
        raise BenchError(str(error))
    d0 = d0_inputs(table, values["t_first"], len(EIGHT_CODES), FAST_PERIOD)
    print(f"note: transistors from power-up, {values['tran_points']:.0f} timepoints, "
          f"{values['tran_iterations']:.0f} iterations")
    print(f"transistor_analysis_s = {values['analysis_s']:.1f}")
    print(f"transistor_timepoints = {values['tran_points']:.0f}")
    sys.stdout.flush()
    return conversions, d0


def model_part(folder, vref):
    """The model on the eight inputs, with this corner's block parameters and without noise, run in Icarus."""
    params = block_parameters(folder, "fast", ["weights", "offsets", "track", "leak"], 0)
    with_zeros(params, ["cmp_noise_mv", "sampled_noise_mv"], "because transistors make no noise in a transient")
    program = folder / "tb_model.vvp"
    run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in MODEL_SOURCES],
        folder / "iverilog.log")
    points = folder / "eight.points"
    points.write_text("".join(f"{(code - 511.5) * vref / 512:.9f}\n" for code in EIGHT_CODES))
    out = folder / "eight_model.txt"
    run(["vvp", "-n", str(program), f"+params={params}", "+seed=0", "+mode=fast", "+swap=1", "+corr2=0",
         "+noise=0", "+mismatch=0", "+stimulus=points", f"+points={points}", f"+out={out}"], folder / "eight_model.log")
    records = model_measure.read_conversions(out)
    if len(records) != len(EIGHT_CODES):
        raise BenchError(f"the model gave {len(records)} conversions")
    return records


def compare(transistors, transistor_d0, model):
    differences, d0_differences = [], []
    for code, device, record, device_d0 in zip(EIGHT_CODES, transistors, model, transistor_d0):
        device_value = device["code"] + device["half"] / 2
        model_value = model_measure.output_lsb(record)
        differences.append(abs(device_value - model_value))
        d0_differences.append(record["d0_input_mv"] - device_d0)
        print(f"code {code:4d}: transistors {device_value:6.1f} flag {device['flag']}  model {model_value:6.1f}"
              f" flag {record['flag']}  comparator input at D0 {device_d0:8.3f} mV transistors,"
              f" {record['d0_input_mv']:8.3f} mV model")
    for code, device_d0, record, difference in zip(EIGHT_CODES, transistor_d0, model, d0_differences):
        print(f"d0_transistors_mv_{code} = {device_d0:.4f}")
        print(f"d0_model_mv_{code} = {record['d0_input_mv']:.4f}")
        print(f"d0_diff_mv_{code} = {difference:.4f}")
    print(f"d0_max_diff_mv = {max(abs(value) for value in d0_differences):.4f}")
    print(f"max_diff_lsb = {max(differences):g}")


def eight_fast_bench():
    folder, vref = environment()
    started = time.process_time()
    transistors, transistor_d0 = transistor_part(folder, vref)
    model_started = children_cpu()
    model = model_part(folder, vref)
    compare(transistors, transistor_d0, model)
    print(f"model_cpu_s = {children_cpu() - model_started:.1f}")
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["fast", "slow", "inl", "static", "eight_fast"])
    args = parser.parse_args(argv)
    try:
        if args.bench in ("fast", "slow"):
            spectrum_bench(args.bench)
        elif args.bench == "inl":
            inl_bench()
        elif args.bench == "static":
            static_bench()
        else:
            eight_fast_bench()
    except (BenchError, model_measure.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
