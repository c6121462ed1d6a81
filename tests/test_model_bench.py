import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model_bench  # noqa: E402

PERIOD = 62.5e-9


def plates(first, differences_mv, step=1e-9, cycles=16):
    """Top plates sampled every step, each D0 instant holding its own difference; elsewhere far off."""
    table = {"time": [], "xadc.topp": [], "xadc.topn": []}
    instants = [first + (cycles * number + 12.5) * PERIOD for number in range(len(differences_mv))]
    moment = 0.0
    while moment < instants[-1] + 20e-9:
        nearest = min(range(len(instants)), key=lambda k: abs(instants[k] - moment))
        difference = differences_mv[nearest] * 1e-3 if abs(instants[nearest] - moment) < 3e-9 else 0.3
        table["time"].append(moment)
        table["xadc.topp"].append(0.75 + difference / 2)
        table["xadc.topn"].append(0.75 - difference / 2)
        moment += step
    return table


def test_d0_inputs_read_each_conversion_in_order():
    wanted = [1.25, -0.5, 3.0, -2.75]
    found = model_bench.d0_inputs(plates(3.375e-6, wanted), 3.375e-6, len(wanted), PERIOD)
    assert found == pytest.approx(wanted, abs=1e-6)


def test_d0_inputs_miss_the_instant_when_the_start_is_wrong():
    wanted = [1.25, -0.5]
    found = model_bench.d0_inputs(plates(3.375e-6, wanted), 3.375e-6 - 2 * PERIOD, len(wanted), PERIOD)
    assert found != pytest.approx(wanted, abs=1e-3)


def test_d0_inputs_fail_past_the_record():
    with pytest.raises(model_bench.BenchError):
        model_bench.d0_inputs(plates(3.375e-6, [1.0]), 3.375e-6, 2, PERIOD)


def test_ramp_covers_the_span_in_steps_of_a_32nd():
    inputs = model_bench.ramp_inputs(1.0)
    lsb = 1.0 / 512
    assert inputs[0] == pytest.approx(-1.0 + 2 * lsb)
    assert inputs[-1] == pytest.approx(1.0 - 2 * lsb)
    assert inputs[1] - inputs[0] == pytest.approx(lsb / 32)
    assert len(inputs) == 1020 * 32 + 1


def test_zeros_only_for_missing_names(tmp_path, capsys):
    params = tmp_path / "fast.params"
    params.write_text("cmp_noise_mv 0.16\n")
    model_bench.with_zeros(params, ["cmp_noise_mv", "sampled_noise_mv"], "for the test")
    assert params.read_text().splitlines() == ["cmp_noise_mv 0.16", "sampled_noise_mv 0"]
    assert "sampled_noise_mv set to 0, for the test" in capsys.readouterr().out


def test_inline_writes_out_relative_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("R1 a b 1k\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    (tmp_path / "outer.sp").write_text("title\n.include {header}\n.include inner.inc\n.end\n")
    text = model_bench.inline(tmp_path / "outer.sp")
    assert ".include {header}" in text
    assert "R1 a b 1k" in text
    assert f'simulation="{model_bench.ROOT}/x.so"' in text


def test_bench_fails_outside_signoff():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "model_bench.py"), "fast"],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "not run by the sign-off command" in result.stderr


def test_d0_inputs_follow_seventeen_cycle_conversions():
    wanted = [0.75, -1.5, 2.25]
    table = plates(3.375e-6, wanted, cycles=17)
    found = model_bench.d0_inputs(table, 3.375e-6, len(wanted), PERIOD, cycles=17)
    assert found == pytest.approx(wanted, abs=1e-6)
    assert model_bench.d0_inputs(table, 3.375e-6, len(wanted), PERIOD) != pytest.approx(wanted, abs=1e-3)


# the lines of the eight-point deck's log that the bench reads
LOG = """Circuit: eight-point conversion, fast mode
t_first = 3.250000e-06
power_uw = 1.853157e+01
Transient iterations = 285918

Transient timepoints = 82563

Total analysis time (seconds) = 899.5
"""


def test_transistor_log_is_read():
    values, lines = model_bench.read_transistor_log(LOG)
    assert values == {"t_first": pytest.approx(3.25e-6), "power_uw": pytest.approx(18.53157),
                      "tran_iterations": 285918, "tran_points": 82563, "analysis_s": pytest.approx(899.5)}
    assert lines["power_uw"] == "power_uw = 1.853157e+01"


@pytest.mark.parametrize("text", [
    LOG.replace("power_uw = 1.853157e+01\n", ""),
    LOG.replace("t_first = 3.250000e-06\n", ""),
    LOG.replace("Transient timepoints = 82563\n", ""),
    LOG + "power_uw = 1.9e+01\n",
    LOG.replace("1.853157e+01", "nan"),
    LOG.replace("1.853157e+01", "x"),
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 4.1e-06\n",
    LOG + "run simulation(s) aborted\n",
    LOG + "Error: no such vector xadc.topp\n",
])
def test_transistor_log_refuses_failed_runs(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_transistor_log(text)


def eight_point_table(path, codes, step=1e-9, period=16 * PERIOD, first=3.375e-6):
    """A wrdata table of eight conversions that end at EOC, with the top plates 1 mV apart."""
    bits = [f"v(dout{k})" for k in range(9, -1, -1)]
    header = ["time", "v(eoc)"] + bits + ["v(dhalf)", "v(flag)", "v(vd)", "v(xadc.topp)", "v(xadc.topn)"]
    rows = [" ".join(header)]
    moment, shown = 0.0, 0
    while moment < first + (len(codes) + 0.5) * period:
        number = int((moment - first) // period) if moment >= first else -1
        into = moment - first - number * period
        eoc = 1.0 if number >= 1 and into < PERIOD else 0.0
        if number >= 1:
            shown = codes[number - 1]
        vd = (codes[min(max(number, 0), len(codes) - 1)] - 511.5) / 512
        levels = [float((shown >> k) & 1) for k in range(9, -1, -1)]
        rows.append(" ".join(f"{value:.9g}" for value in [moment, eoc] + levels + [0, 0, vd, 0.7505, 0.7495]))
        moment += step
    path.write_text("\n".join(rows) + "\n")


def fake_ngspice(folder, log, table=None):
    """An ngspice that prints the given log and leaves the given table as eight_point.dat."""
    tools = folder / "tools"
    tools.mkdir()
    (folder / "log.txt").write_text(log)
    copy = f'cp "{table}" eight_point.dat\n' if table else ""
    script = tools / "ngspice"
    script.write_text(f'#!/bin/sh\n{copy}cat "{folder / "log.txt"}"\n')
    script.chmod(0o755)
    return tools


def signoff_environment(folder, tools):
    (folder / "header.spice").write_text("* tt\n")
    (folder / "cells.spice").write_text("* cells\n")
    run_folder = folder / "run"
    return {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(run_folder),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_VREF": "1.0"}


def test_transistor_part_prints_the_deck_figures(tmp_path, monkeypatch, capsys):
    codes = [51, 204, 358, 511, 512, 665, 819, 973]
    eight_point_table(tmp_path / "good.dat", codes, first=3.25e-6)
    tools = fake_ngspice(tmp_path, LOG, tmp_path / "good.dat")
    for name, value in signoff_environment(tmp_path, tools).items():
        monkeypatch.setenv(name, value)
    folder = tmp_path / "run"
    folder.mkdir()
    conversions, d0 = model_bench.transistor_part(folder, 1.0)
    out = capsys.readouterr().out
    assert [c["code"] for c in conversions] == codes
    assert d0 == pytest.approx([1.0] * 8, abs=1e-6)
    assert "max_error_lsb = 1" in out and "flags = 0" in out and "code_8 = 973" in out
    assert "power_uw = 1.853157e+01" in out and "transistor_timepoints = 82563" in out
    deck = (folder / "eight_fast_transistors.sp").read_text()
    assert deck.startswith("eight-point conversion, fast mode\n.include " + str(tmp_path / "header.spice"))
    assert "{header}" not in deck and "{netlist}" not in deck


@pytest.mark.parametrize("case", ["failed", "missing", "garbled", "short"])
def test_eight_fast_fails_on_a_bad_transistor_run(tmp_path, case):
    table = {"garbled": ROOT / "tests" / "cases" / "eight_point_garbled.dat", "short": tmp_path / "short.dat"}.get(case)
    if case == "short":
        eight_point_table(table, [51, 204, 358])
    tools = fake_ngspice(tmp_path, LOG, table)
    if case == "failed":
        (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: cannot open file'\nexit 1\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "model_bench.py"), "eight_fast"],
                            capture_output=True, text=True, env=signoff_environment(tmp_path, tools))
    assert result.returncode == 2
    assert "max_diff_lsb" not in result.stdout and "power_uw" not in result.stdout


def half_weights(half, unit):
    """Nominal weights of one half, written in kit units for an array unit of this many kit units."""
    sizes = [128, 64, 32, 16, 8, 4, 2, 1, 1]
    return [f"weight_{half}_{bank}{group} {size * unit!r}" for bank in "ab"
            for group, size in zip(range(8, -1, -1), sizes)]


def test_bank_error_goes_on_a8_of_the_given_halves(tmp_path):
    params = tmp_path / "base.params"
    params.write_text("\n".join(["vref 1.0"] + half_weights("p", 1.0) + half_weights("n", 1.25)) + "\n")
    one = model_bench.bank_error_params(params, tmp_path / "one.params", ["p"], -1.5)
    values = dict(line.split() for line in one.read_text().splitlines())
    assert float(values["weight_p_a8"]) == pytest.approx(126.5)
    assert float(values["weight_n_a8"]) == pytest.approx(160.0)
    assert float(values["weight_p_b8"]) == pytest.approx(128.0)
    # an array unit of 1.25 kit units in half n
    both = model_bench.bank_error_params(params, tmp_path / "both.params", ["p", "n"], 1.0)
    values = dict(line.split() for line in both.read_text().splitlines())
    assert float(values["weight_p_a8"]) == pytest.approx(129.0)
    assert float(values["weight_n_a8"]) == pytest.approx(161.25)
    assert len(values) == 37
    params.write_text("\n".join(["vref 1.0"] + half_weights("p", 1.0)) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.bank_error_params(params, tmp_path / "bad.params", ["p", "n"], 1.0)
    params.write_text("\n".join(["vref 1.0"] + half_weights("p", 1.0)[1:] + ["weight_p_a8 128"]) + "\n")
    model_bench.bank_error_params(params, tmp_path / "last.params", ["p"], 1.0)
    params.write_text("\n".join(["vref 1.0"] + half_weights("p", 1.0)[:-1]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.bank_error_params(params, tmp_path / "short.params", ["p"], 1.0)


def test_case_names():
    assert model_bench.bank_case_name("one", 1.5) == "one_plus_1_5"
    assert model_bench.bank_case_name("both", -1.0) == "both_minus_1_0"


def test_setting_names_keep_the_locked_figures():
    by_name = {setting.name: setting for setting in model_bench.SETTINGS}
    assert by_name["one_lsb"].figure("sndr", "db") == "sndr_db"
    assert by_name["one_lsb"].figure("inl_gain", "lsb") == "inl_gain_lsb"
    assert by_name["corr2"].figure("flag_rate", "pct") == "flag_rate_corr2_pct"
    assert by_name["corr2"].figure("inl_gain", "lsb") == "inl_gain_corr2_lsb"
    assert by_name["corr2"].figure("reach_two") == "reach_two_corr2"
    assert by_name["swap_off"].figure("sndr_median", "db") == "sndr_median_swap_off_db"
    assert model_bench.record_name("ramp", by_name["one_lsb"], 3) == "ramp_3"
    assert model_bench.record_name("sine", by_name["corr2"], "fast", 3) == "sine_corr2_fast_3"


def test_sine_frequency_of_each_conversion_length():
    by_name = {setting.name: setting for setting in model_bench.SETTINGS}
    assert model_bench.input_khz("fast", by_name["one_lsb"]) == pytest.approx(497.8, abs=0.05)
    assert model_bench.input_khz("fast", by_name["corr2"]) == pytest.approx(468.5, abs=0.05)
    assert model_bench.input_khz("slow", by_name["corr2"]) == pytest.approx(46.85, abs=0.005)
