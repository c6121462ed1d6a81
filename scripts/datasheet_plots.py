#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import model_bench  # noqa: E402
import model_measure  # noqa: E402

SIZE = (6.4, 3.6)


def ramp_figures(folder, seed, vref, record="ramp"):
    records = model_measure.read_conversions(Path(folder) / f"{record}_{seed}.txt")
    inputs = numpy.array([r["vin_diff_v"] for r in records])
    codes = numpy.array([r["code"] for r in records], dtype=float)
    corrected = numpy.array([model_measure.output_lsb(r) for r in records])
    return inputs, codes, corrected


def transfer_plot(folder, seed, vref, out, title):
    lsb = vref / 512
    inputs, codes, corrected = ramp_figures(folder, seed, vref)
    ideal = inputs / lsb + 511.5
    levels_raw, inl_raw = model_measure.inl_lsb(inputs, codes, lsb)
    levels_fixed, inl_fixed = model_measure.inl_lsb(inputs, corrected, lsb, averaged=True)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    upper.plot(ideal, codes - ideal, lw=0.5, label="search code C")
    upper.plot(ideal, corrected - ideal, lw=0.5, label="corrected (C + C') / 2")
    upper.set_ylabel("transfer error (LSB)")
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title(title, fontsize=9)
    lower.plot(levels_raw, inl_raw, lw=0.6, label="search code C")
    lower.plot(levels_fixed, inl_fixed, lw=0.6, label="corrected")
    lower.set_xlabel("code")
    lower.set_ylabel("INL (LSB)")
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def corr2_inl_plot(folder, seed, vref, out, title):
    lsb = vref / 512
    inputs, codes, corrected = ramp_figures(folder, seed, vref, "ramp_corr2")
    levels_raw, inl_raw = model_measure.inl_lsb(inputs, codes, lsb)
    levels_fixed, inl_fixed = model_measure.inl_lsb(inputs, corrected, lsb, averaged=True)
    figures = model_measure.inl_figures(inputs, codes, corrected, lsb)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels_raw, inl_raw, lw=0.6, label=f"search code C, peak {figures['raw_peak']:.3f} LSB")
    axis.plot(levels_fixed, inl_fixed, lw=0.6,
              label=f"corrected (C + C') / 2, peak {figures['corrected_peak']:.3f} LSB")
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def spectrum_plot(path, out, title, rate_hz):
    records = model_measure.read_conversions(path)
    values = [model_measure.output_lsb(r) for r in records]
    sndr = model_measure.sndr_db(values, model_bench.SINE_CYCLES)
    spectrum = model_measure.spectrum_dbfs(values)
    frequency = numpy.arange(len(spectrum)) * rate_hz / len(values) / 1e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], spectrum[1:], lw=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"{title}, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def gain_plot(folder, vref, out, title):
    lsb = vref / 512
    seeds = list(range(1, model_bench.SEEDS + 1))
    raw, fixed = [], []
    for seed in seeds:
        inputs, codes, corrected = ramp_figures(folder, seed, vref)
        figures = model_measure.inl_figures(inputs, codes, corrected, lsb)
        raw.append(figures["raw_peak"])
        fixed.append(figures["corrected_peak"])
    gains = numpy.array(raw) - numpy.array(fixed)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(numpy.array(seeds) - 0.2, raw, 0.4, label="peak INL, search code C")
    axis.bar(numpy.array(seeds) + 0.2, fixed, 0.4, label="peak INL, corrected")
    axis.plot(seeds, gains, "k.", label="gain")
    axis.axhline(numpy.median(gains), color="k", lw=0.6, ls="--", label=f"median gain {numpy.median(gains):.3f} LSB")
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("LSB")
    axis.set_xticks(seeds)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


PLOTS = ["transfer", "spectrum_fast", "spectrum_slow", "gain", "corr2_inl"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--inl", required=True, help="run folder of model_inl")
    parser.add_argument("--fast", help="sine record of model_fast")
    parser.add_argument("--slow", help="sine record of model_slow")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vref", type=float, default=1.0)
    parser.add_argument("--label", required=True, help="the run that made the records")
    parser.add_argument("--only", choices=PLOTS, action="append", help="these plots alone; all when not given")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    plots = args.only or PLOTS
    for name, record in (("spectrum_fast", args.fast), ("spectrum_slow", args.slow)):
        if name in plots and not record:
            parser.error(f"plot {name} needs --{name.split('_')[1]}")
    out = Path(args.out)
    if "transfer" in plots:
        transfer_plot(args.inl, args.seed, args.vref, out / "model_transfer_inl.png",
                      f"model, extracted ratios, seed {args.seed}, noise-free ({args.label})")
    if "spectrum_fast" in plots:
        spectrum_plot(args.fast, out / "model_spectrum_fast.png", f"model, fast mode ({args.label})", 1e6)
    if "spectrum_slow" in plots:
        spectrum_plot(args.slow, out / "model_spectrum_slow.png", f"model, slow mode ({args.label})", 1e5)
    if "gain" in plots:
        gain_plot(args.inl, args.vref, out / "model_inl_gain.png", f"model, twenty mismatch seeds ({args.label})")
    if "corr2_inl" in plots:
        corr2_inl_plot(args.inl, args.seed, args.vref, out / "model_inl_corr2.png",
                       f"model, CORR2 high, extracted ratios, seed {args.seed}, noise-free ({args.label})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
