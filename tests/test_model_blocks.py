import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model_blocks as blocks  # noqa: E402

SCRIPT = ROOT / "benches" / "model" / "model_blocks.py"
CASES = ROOT / "tests" / "cases" / "model_blocks"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vref=1.0
.param vicm=0.6
"""


# printed values and tables

def test_printed_values_are_read():
    text = "noise\ncmp_noise_mv = 1.611372e-01\nother line\ntint_ns =  5.1e+00\n"
    values = blocks.read_printed(text, ["cmp_noise_mv", "tint_ns"])
    assert values == {"cmp_noise_mv": pytest.approx(0.1611372), "tint_ns": pytest.approx(5.1)}


@pytest.mark.parametrize("text", [
    "cmp_noise_mv = 1e-3\ncmp_noise_mv = 2e-3\n",
    "cmp_noise_mv = one\n",
    "cmp_noise_mv = nan\n",
    "tint_ns = 5\n",
    "",
])
def test_printed_values_refuse_bad_logs(text):
    with pytest.raises(blocks.BlocksError):
        blocks.read_printed(text, ["cmp_noise_mv"])


def test_garbled_log_case_fails():
    with pytest.raises(blocks.BlocksError):
        blocks.read_printed((CASES / "garbled.log").read_text(), ["sampled_noise_mv"])


def test_table_columns(tmp_path):
    path = tmp_path / "leak.dat"
    path.write_text(" v-sweep v(plate) i(vresetp)\n 1.0e-01 1.0e-01 -2.0e-12\n 2.0e-01 2.0e-01 3.0e-12\n")
    columns = blocks.read_table(path, ["v(plate)", "i(vresetp)"])
    assert columns["v(plate)"] == [0.1, 0.2]
    assert columns["i(vresetp)"] == [-2e-12, 3e-12]


@pytest.mark.parametrize("text", [
    "",
    " v(plate) i(vother)\n 1 2\n",
    " v(plate) i(vresetp)\n 1\n",
    " v(plate) i(vresetp)\n 1 x\n",
    " v(plate) i(vresetp)\n",
])
def test_table_refuses_bad_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(blocks.BlocksError):
        blocks.read_table(path, ["v(plate)", "i(vresetp)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlocksError):
        blocks.read_table(tmp_path / "none.dat", ["v(plate)"])


@pytest.mark.parametrize("line", ["Error: no such vector level", "doAnalyses: TRAN:  Timestep too small",
                                  "Note: Transient op started", "simulation(s) aborted"])
def test_failed_simulation_is_caught(line):
    with pytest.raises(blocks.BlocksError):
        blocks.check_log(f"Circuit: x\n{line}\n", "deck.log")


def test_clean_log_passes():
    blocks.check_log("Note: Dynamic gmin stepping completed\nWarning: vector x is not available\n", "deck.log")


# fits

def test_interpolation_and_ends():
    assert blocks.interpolate([0.1, 0.3], [1.0, 3.0], 0.2) == pytest.approx(2.0)
    assert blocks.interpolate([0.3, 0.1], [3.0, 1.0], 0.25) == pytest.approx(2.5)
    assert blocks.interpolate([0.1, 0.3], [1.0, 3.0], 0.0) == 1.0
    assert blocks.interpolate([0.1, 0.3], [1.0, 3.0], 0.5) == 3.0
    with pytest.raises(blocks.BlocksError):
        blocks.interpolate([], [], 0.1)


def test_ramp_pair_gives_static_and_lag():
    # a sample 2 ns late on 1 V/us with 0.3 mV static error
    slope, lag, static = 1e6, 2e-9, 0.3e-3
    rising, falling = static - lag * slope, static + lag * slope
    assert blocks.split_slopes(rising, falling, slope) == (pytest.approx(static), pytest.approx(lag))
    assert blocks.split_slopes(falling, rising, slope)[1] == pytest.approx(-lag)
    with pytest.raises(blocks.BlocksError):
        blocks.split_slopes(rising, falling, 0.0)


def test_step_of_charge_with_constant_other():
    table = ([0.0, 2.0], [0.5e-12, 0.5e-12])
    assert blocks.step_of_charge(1.5e-12, table, 0.6, 0.2e-12) == pytest.approx(0.1, rel=1e-9)
    assert blocks.step_of_charge(1.5e-12, table, 0.6, -0.2e-12) == pytest.approx(-0.1, rel=1e-9)


def test_step_of_charge_with_rising_other():
    # other = v * 1 pF/V from 0: charge 1 pF * dv + (v1^2 - v0^2)/2 pF
    table = ([0.0, 2.0], [0.0, 2e-12])
    step = blocks.step_of_charge(1e-12, table, 1.0, 1e-12 * 0.1 + 1e-12 * (1.1 ** 2 - 1.0) / 2)
    assert step == pytest.approx(0.1, rel=1e-6)


def test_normalise_and_worst_in_both_orders():
    assert blocks.normalise({"a": 1.0, "b": 3.0}) == {"a": 128.0, "b": 384.0}
    assert blocks.worst({"pa8": 0.02, "nb3": -0.05}) == ("nb3", pytest.approx(0.05))
    assert blocks.worst({"pa8": -0.05, "nb3": 0.02}) == ("pa8", pytest.approx(0.05))
    with pytest.raises(blocks.BlocksError):
        blocks.normalise({"a": 0.0})
    with pytest.raises(blocks.BlocksError):
        blocks.worst({})


def test_sigma_of_known_samples():
    assert blocks.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(blocks.BlocksError):
        blocks.sigma([1.0])


def test_track_table_from_ramps():
    slope = 1e6
    errors = {}
    for level, half in [(0.1, "n"), (0.35, "n"), (0.85, "p"), (1.1, "p")]:
        errors[level] = {(half, True): level * 1e-3 - 1e-9 * level * slope,
                         (half, False): level * 1e-3 + 1e-9 * level * slope}
    errors[0.6] = {("p", True): 0.8e-3 - 0.6e-9 * slope, ("p", False): 0.8e-3 + 0.6e-9 * slope,
                   ("n", True): 0.4e-3 - 0.6e-9 * slope, ("n", False): 0.4e-3 + 0.6e-9 * slope}
    table = blocks.track_table(errors, slope)
    assert table["levels"] == [0.1, 0.35, 0.6, 0.85, 1.1]
    assert table["static"] == pytest.approx([0.1e-3, 0.35e-3, 0.6e-3, 0.85e-3, 1.1e-3])
    assert table["lag"] == pytest.approx([0.1e-9, 0.35e-9, 0.6e-9, 0.85e-9, 1.1e-9])
    # the p half 0.4 mV above the n half at the same level
    assert table["reset_offset_mv"] == pytest.approx(0.4)


def test_track_table_refuses_gaps():
    slope = 1e6
    whole = {level: {("p", True): 0.0, ("p", False): 0.0} for level in (0.1, 0.35, 0.85, 1.1)}
    whole[0.6] = {("p", True): 0.0, ("p", False): 0.0, ("n", True): 0.0, ("n", False): 0.0}
    one_way = {**whole, 0.35: {("p", True): 0.0}}
    with pytest.raises(blocks.BlocksError):
        blocks.track_table(one_way, slope)
    few = {level: whole[level] for level in (0.1, 0.6, 1.1)}
    with pytest.raises(blocks.BlocksError):
        blocks.track_table(few, slope)
    no_pair = {**whole, 0.6: {("p", True): 0.0, ("p", False): 0.0}}
    with pytest.raises(blocks.BlocksError):
        blocks.track_table(no_pair, slope)


def flat_table(static=0.0, lag=0.0):
    levels = [0.1, 0.35, 0.6, 0.85, 1.1]
    return {"levels": levels, "static": [static] * 5, "lag": [lag] * 5}


def test_prediction_of_lag_and_static():
    table = flat_table(static=1e-3, lag=2e-9)
    assert blocks.predicted_error(table, 0.6, 1e6) == pytest.approx(1e-3 - 2e-3)
    assert blocks.predicted_error(table, 0.6, -1e6) == pytest.approx(1e-3 + 2e-3)


def test_sine_misfit():
    assert blocks.sine_misfit([1.0, -2.0], [1.1, -2.0]) == pytest.approx(5.0)
    assert blocks.sine_misfit([-2.0, 1.0], [-2.0, 1.1]) == pytest.approx(5.0)
    with pytest.raises(blocks.BlocksError):
        blocks.sine_misfit([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(blocks.BlocksError):
        blocks.sine_misfit([1.0], [])


def test_constant_lag_and_static_leave_no_distortion():
    assert blocks.sine_distortion(flat_table(static=5e-3, lag=3e-9), 0.6, 0.49, 490e3) < -200


def test_level_dependent_static_gives_a_known_third_harmonic():
    # static error k x^3 on each half (x from vicm) gives a differential 2 k x^3: HD3 = 2 k A^3 / 4 over A
    k, amplitude = 0.01, 0.49
    levels = [0.6 + 0.01 * (i - 60) for i in range(121)]
    table = {"levels": levels, "static": [k * (level - 0.6) ** 3 for level in levels], "lag": [0.0] * 121}
    expected = 20 * math.log10((2 * k * amplitude ** 3 / 4) / (2 * amplitude))
    assert blocks.sine_distortion(table, 0.6, amplitude, 490e3) == pytest.approx(expected, abs=0.1)


def test_sndr_of_an_ideal_converter():
    assert blocks.sndr(1.0, 1.0, -300, 0.0) == pytest.approx(61.96, abs=0.01)
    # noise equal to the quantisation noise costs 3 dB
    assert blocks.sndr(1.0, 1.0, -300, math.sqrt((2 / 1024) ** 2 / 12)) == pytest.approx(58.95, abs=0.01)


def test_sampled_value_from_held_charge():
    own = {name: 1e-12 / 18 for name in blocks.group_names("p")}
    results = {"capacitance": {"p": own}, "other_ff": {"p": 100.0}, "vcm": 0.75}
    values = {f"read_plate_{name}": 0.62 for name in own}
    values["read_topp"] = 0.76
    # the top plate 10 mV above vcm stands for an input 11 mV lower with 0.1 pF over 1 pF
    assert blocks.sampled_value(values, results, "p") == pytest.approx(0.62 - 0.011)


def test_ktc_of_one_picofarad():
    own = {name: 1e-12 / 18 for name in blocks.group_names("p")}
    results = {"capacitance": {"p": own, "n": own}, "other_ff": {"p": 0.0, "n": 0.0}}
    expected = math.sqrt(2 * blocks.BOLTZMANN * 300.15 / 1e-12) * 1e3
    assert blocks.ktc_mv(results, 27) == pytest.approx(expected)


def test_leak_table_sign_and_comparator_share():
    levels = blocks.LEAK_LEVELS
    precharge = {"v(plate)": levels, "i(vresetp)": [1e-12] * 12, "i(vcomparep)": [2e-12] * 12}
    deciding = {"v(plate)": levels, "i(vcomparep)": [4e-12] * 12, "i(vcomparen)": [0.0] * 12}
    table = blocks.leak_table(precharge, deciding)
    # 1 pA into the reset switch and 2 pA into the comparator, both drawn from the plate
    assert table["current"] == pytest.approx([-3.0] * 12)
    short = {"v(plate)": levels[:-1], "i(vcomparep)": [0.0] * 11, "i(vcomparen)": [0.0] * 11}
    with pytest.raises(blocks.BlocksError):
        blocks.leak_table(precharge, short)


def test_offset_search_out_of_span_fails():
    good = "offset_0_mv = 1.5\noffset_0_ups = 3\noffset_0_downs = 5\n"
    assert blocks.read_offsets(good, 1, "log") == [1.5]
    with pytest.raises(blocks.BlocksError):
        blocks.read_offsets("offset_0_mv = 16\noffset_0_ups = 0\noffset_0_downs = 8\n", 1, "log")


# header and kit

def test_mismatch_header():
    text = blocks.mismatch_header(HEADER, 7)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear reltol=1e-4" in text
    assert "seed=1" not in text


def test_mismatch_header_adds_a_seed_and_needs_every_library():
    unseeded = HEADER.replace("seed=1 ", "")
    assert ".option seed=3" in blocks.mismatch_header(unseeded, 3)
    with pytest.raises(blocks.BlocksError):
        blocks.mismatch_header(HEADER.replace("cornerCAP.lib", "nokit.lib"), 1)


def test_osdi_next_to_the_models():
    if not MODELS.is_dir():
        pytest.fail(f"no kit at {KIT}")
    assert [path.name for path in blocks.kit_osdi(HEADER)] == list(blocks.OSDI)
    with pytest.raises(blocks.BlocksError):
        blocks.kit_osdi(HEADER.replace("cornerMOSlv.lib", "nokit.lib"))


# parameter file

def test_params_written_and_read_back(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_params(path, [("vref", 1.0), ("track_level_count", 5), ("leak_pa_0", -1.25e-3)])
    assert path.read_text() == "vref 1\ntrack_level_count 5\nleak_pa_0 -0.00125\n"
    assert blocks.read_params(path) == {"vref": 1.0, "track_level_count": 5.0, "leak_pa_0": -0.00125}


@pytest.mark.parametrize("params", [
    [("vref", float("nan"))],
    [("vref", None)],
    [("Bad name", 1.0)],
    [("vref", 1.0), ("vref", 1.0)],
])
def test_params_refuse_bad_values(tmp_path, params):
    with pytest.raises(blocks.BlocksError):
        blocks.write_params(tmp_path / "params.txt", params)


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vref 1.0 extra\n")
    with pytest.raises(blocks.BlocksError):
        blocks.read_params(path)


def test_params_list_order():
    weights = {half: {name: float(blocks.NOMINAL[int(name[2])]) for name in blocks.group_names(half)}
               for half in blocks.HALVES}
    results = {"vcm": 0.75, "unit_ff": 2.352, "weights": weights, "other_ff": {"p": 56.0, "n": 57.0},
               "cmp_noise_mv": 0.16, "cmp_offset_mv": 0.01, "cmp_offset_slope": 0.0,
               "cmp_offset_seeds": [1.0, -2.0]}
    corner = type("Corner", (), {"vref": 1.0})()
    params = blocks.params_list(corner, ["weights", "comparator", "offsets"], 2, results)
    names = [name for name, _ in params]
    assert names[:4] == ["vref", "vcm", "unit_ff", "weight_p_a8"]
    assert names[4:12] == [f"weight_p_a{index}" for index in range(7, -1, -1)]
    assert names.index("weight_n_b0") < names.index("top_other_p_ff") < names.index("top_other_n_ff")
    assert names[-2:] == ["cmp_offset_seed_1", "cmp_offset_seed_2"]
    assert dict(params)["cmp_offset_cm_v"] == blocks.OFFSET_COMMON


# command line

def test_missing_corner_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--mode", "fast", "--parts", "leak", "--out",
                             str(tmp_path / "params.txt")], capture_output=True, text=True, env=environ)
    assert result.returncode != 0
    assert not (tmp_path / "params.txt").exists()


def test_unknown_part_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--mode", "fast", "--parts", "weights,noise", "--out",
                             str(tmp_path / "params.txt")], capture_output=True, text=True)
    assert result.returncode == 2


def test_leak_and_vcm_on_the_kit(tmp_path):
    """One short simulation: VCM and the leak table from the schematic cells, about 2 s."""
    cells = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if shutil.which("ngspice") is None or not cells.is_file():
        pytest.fail("ngspice or the kit's standard cells are missing")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "vcm_reset.spice").read_text()
                       + (ROOT / "circuits" / "comparator.spice").read_text() + cells.read_text())
    environ = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                   SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_VREF="1.0", SIGNOFF_VICM="0.6")
    out = tmp_path / "params.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), "--mode", "fast", "--parts", "leak", "--seeds", "0",
                             "--out", str(out)], capture_output=True, text=True, env=environ)
    assert result.returncode == 0, result.stderr
    params = blocks.read_params(out)
    # four equal rppd of a divider from VREF, less a little leakage
    assert params["vcm"] == pytest.approx(0.75, abs=0.01)
    assert params["leak_level_count"] == 12
    # a plate low in the span is pulled up, one high in the span is pulled down
    assert params["leak_pa_0"] > 0 > params["leak_pa_11"]
    assert all(abs(params[f"leak_pa_{k}"]) < 1000 for k in range(12))


def test_transient_op_passes_only_where_allowed():
    log = "Note: Transient op started\nNote: Transient op finished successfully\nvcm_v = 0.75\n"
    blocks.check_log(log, "leak_deciding.log", transient_op=True)
    with pytest.raises(blocks.BlocksError):
        blocks.check_log(log, "leak_precharge.log")
    with pytest.raises(blocks.BlocksError):
        blocks.check_log(log + "Error: no such vector v(x)\n", "leak_deciding.log", transient_op=True)


class FlakyRunner:
    def __init__(self, message):
        self.message = message
        self.texts = []

    def run(self, part, name, text):
        self.texts.append((name, text))
        if len(self.texts) == 1:
            raise blocks.BlocksError(self.message)
        return "vos_mv = 0.1\n"


def test_offset_search_retries_with_finer_steps():
    runner = FlakyRunner("offset.log:1483: doAnalyses: TRAN:  Timestep too small; time = 2.3e-08")
    figures = {}
    log = blocks.run_offset_deck(runner, "offset", "  tran 0.05n 60n 0 0.1n\n", figures)
    assert log == "vos_mv = 0.1\n"
    assert figures["offset_retries"] == 1
    assert runner.texts[1] == ("offset_finer", "  tran 0.025n 60n 0 0.05n\n")


def test_offset_search_other_failures_stand():
    runner = FlakyRunner("offset.log:12: Error: no such vector vos")
    with pytest.raises(blocks.BlocksError):
        blocks.run_offset_deck(runner, "offset", "  tran 0.05n 60n 0 0.1n\n", {})


# the tables of a settled conversion

def test_leak_table_of_each_half():
    levels = blocks.LEAK_LEVELS
    precharge = {"v(plate)": levels, "i(vresetp)": [1e-12] * 12, "i(vresetn)": [3e-12] * 12,
                 "i(vcomparep)": [2e-12] * 12, "i(vcomparen)": [6e-12] * 12}
    deciding = {"v(plate)": levels, "i(vcomparep)": [4e-12] * 12, "i(vcomparen)": [0.0] * 12}
    assert blocks.leak_table(precharge, deciding, "p")["current"] == pytest.approx([-3.0] * 12)
    # 3 pA into the n reset switch, (6 + 2) / 2 pA into the n comparator input
    assert blocks.leak_table(precharge, deciding, "n")["current"] == pytest.approx([-7.0] * 12)


def test_code_of_a_differential_input():
    assert blocks.code_of(0.0, 1.0) == 512
    assert blocks.code_of(0.5, 1.0) == 768
    assert blocks.code_of(-0.5 / 512, 1.0) == 511
    assert blocks.code_of(1.2, 1.0) == 1023
    assert blocks.code_of(-1.2, 1.0) == 0


def table(static_mv, lag_ns, offset_mv=0.0):
    levels = [0.1, 0.35, 0.6, 0.85, 1.1]
    return {"levels": levels, "static": [static_mv(level) * 1e-3 for level in levels],
            "lag": [lag_ns(level) * 1e-9 for level in levels], "reset_offset_mv": offset_mv}


def test_table_difference_keeps_the_sign_of_the_largest():
    first = table(lambda level: 0.0, lambda level: 4.0)
    later = table(lambda level: -0.3 if level < 0.5 else 0.1, lambda level: 4.0 + (0.02 if level > 1 else -0.01),
                  offset_mv=0.05)
    difference = blocks.table_difference(first, later)
    assert difference["static_diff_max_mv"] == pytest.approx(-0.3)
    assert difference["lag_diff_max_ns"] == pytest.approx(0.02)
    assert difference["reset_offset_diff_mv"] == pytest.approx(0.05)
    backwards = blocks.table_difference(later, first)
    assert backwards["static_diff_max_mv"] == pytest.approx(0.3)
    assert backwards["lag_diff_max_ns"] == pytest.approx(-0.02)
    moved = table(lambda level: 0.0, lambda level: 4.0)
    moved["levels"] = [level + 0.01 for level in moved["levels"]]
    with pytest.raises(blocks.BlocksError):
        blocks.table_difference(first, moved)


def test_sine_difference_of_known_tables():
    first = table(lambda level: 0.0, lambda level: 4.0)
    # a static error common to both halves leaves the differential input alone
    common = table(lambda level: 2.0, lambda level: 4.0)
    assert blocks.sine_difference(first, common, 0.6, 0.49, 490e3) == pytest.approx(0.0, abs=1e-12)
    # 1 mV a volt above the common mode: 2 mV a volt of differential error, 0.98 mV at the peak
    tilted = table(lambda level: 1.0 * (level - 0.6), lambda level: 4.0)
    assert blocks.sine_difference(first, tilted, 0.6, 0.49, 0.0) == pytest.approx(0.98e-3, rel=1e-3)
    # 1 ns more lag on both halves: twice the slope of one half at the zero crossing
    later = table(lambda level: 0.0, lambda level: 5.0)
    expected = 2 * 1e-9 * 0.49 * 2 * math.pi * 490e3
    assert blocks.sine_difference(first, later, 0.6, 0.49, 490e3) == pytest.approx(expected, rel=1e-3)
    assert blocks.sine_difference(first, later, 0.6, 0.49, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_droop_of_a_known_current():
    # 10 pA for 1 us on 1.35 pF is 7.4 uV, against an LSB of 1.35 pF * 1 V / 512 of charge
    assert blocks.droop_lsb(10.0, 1e-6, 1.35e-12, 1.0) == pytest.approx(10e-12 * 1e-6 * 512 / 1.35e-12)


def test_sequence_reads_the_last_conversion():
    first = blocks.Sequence("fast")
    later = blocks.Sequence("fast", earlier=5)
    period = blocks.PERIOD["fast"]
    assert later.park == first.park
    assert later.last_park == pytest.approx(first.park + 5 * 16 * period)
    assert later.edge - later.last_park == pytest.approx(first.edge - first.park)
    assert later.previous_hold == pytest.approx(later.last_park - 13 * period)
    # the input holds its start level through the earlier conversions
    line = later.ramp("VINPSOURCE", 0.6, 1e6)
    points = line.split("PWL(")[1].rstrip(")").split()
    assert float(points[1]) == pytest.approx(later.start_level(0.6, 1e6))
    assert float(points[3]) == float(points[1]) and float(points[2]) == pytest.approx(later.last_park)


def test_settled_part_is_asked_for_with_its_parts(tmp_path):
    assert "track_settled" not in blocks.DEFAULT_PARTS
    for parts in (["track_settled"], ["weights", "track_settled"]):
        result = subprocess.run([sys.executable, str(SCRIPT), "--mode", "fast", "--parts", ",".join(parts), "--out",
                                 str(tmp_path / "params.txt")], capture_output=True, text=True)
        assert result.returncode == 2 and "track_settled" in result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), "--mode", "fast", "--parts", "weights,track,leak", "--out",
                             str(tmp_path / "params.txt"), "--settled-out", str(tmp_path / "settled.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "track_settled" in result.stderr
