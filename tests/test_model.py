import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
SOURCES = ["rtl/sar_ctrl.sv", "model/sar_analog.sv", "model/sar_adc_model.sv", "model/tb_model.sv"]
CENTRES = [51, 204, 358, 511, 512, 665, 819, 972]
GROUP_UNITS = [1, 1, 2, 4, 8, 16, 32, 64, 128]
PERIOD_NS = {"fast": 62.5, "slow": 625.0}
# the D0 comparison comes ten periods after the sampling instant
D0_PERIODS = 10


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    program = folder / "tb_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / name) for name in SOURCES],
                   check=True, capture_output=True)
    return program


def read_params(path=NOMINAL):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def write_params(folder, values, name="case.params"):
    path = folder / name
    path.write_text("".join(f"{key} {value!r}\n" for key, value in values.items()))
    return path


def lsb(values):
    return values["vref"] / 512.0


def run(model, folder, params, inputs=None, extra=()):
    out = folder / "out.txt"
    out.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(model), f"+params={params}", f"+out={out}"]
    if inputs is not None:
        points = folder / "points.txt"
        points.write_text("".join(f"{value!r}\n" for value in inputs))
        arguments += ["+stimulus=points", f"+points={points}"]
    result = subprocess.run(arguments + list(extra), cwd=folder, capture_output=True, text=True)
    rows = []
    if result.returncode == 0:
        for line in out.read_text().splitlines():
            index, vin, code, dout, dhalf, flag, d0, swapped = line.split()
            rows.append({"index": int(index), "vin": float(vin), "code": int(code), "dout": int(dout),
                         "dhalf": int(dhalf), "flag": int(flag), "d0_mv": float(d0), "swapped": int(swapped)})
    return result, rows


def centre(code, values):
    return (code - 511.5) * lsb(values)


# differential input at which the comparator flips, for bottom-plate levels (1 at VREF) per half and
# bank, written from the charge equations of the model
def threshold(values, levels, vicm=0.6):
    def plates(vd):
        tops = {}
        for half, sign in (("p", 1.0), ("n", -1.0)):
            sampled = vicm + sign * vd / 2.0
            caps = {bank: [values[f"weight_{half}_{bank}{k}"] * values["unit_ff"] for k in range(9)]
                    for bank in "ab"}
            other = values[f"top_other_{half}_ff"]
            total = sum(caps["a"]) + sum(caps["b"]) + other
            charge = sum(c * (values["vcm"] - sampled) for bank in "ab" for c in caps[bank])
            charge += other * values["vcm"]
            charge += sum(values["vref"] * c * level for bank in "ab"
                          for c, level in zip(caps[bank], levels[(half, bank)]))
            tops[half] = charge / total
        return tops["p"] - tops["n"] - values["cmp_offset_mv"] / 1000.0

    low, high = plates(0.0), plates(1.0)
    return -low / (high - low)


# the state in which the MSB is decided: bank a low and bank b high in the normal role
def msb_levels(swapped):
    low, high = [0] * 9, [1] * 9
    if swapped:
        return {("p", "a"): high, ("p", "b"): low, ("n", "a"): high, ("n", "b"): low}
    return {("p", "a"): low, ("p", "b"): high, ("n", "a"): low, ("n", "b"): high}


# the d0-unit check of code 512: bank a high and bank b low in the p half, the reverse in the n half
def check_512_levels():
    low, high = [0] * 9, [1] * 9
    return {("p", "a"): high, ("p", "b"): low, ("n", "a"): low, ("n", "b"): high}


def test_code_centres_convert_exactly(model, tmp_path):
    values = read_params()
    result, rows = run(model, tmp_path, NOMINAL, [centre(code, values) for code in CENTRES])
    assert result.returncode == 0, result.stderr
    assert [row["code"] for row in rows] == CENTRES
    assert [row["dout"] for row in rows] == CENTRES
    assert [row["swapped"] for row in rows] == CENTRES
    assert all(row["dhalf"] == 0 and row["flag"] == 0 for row in rows)
    for row, code in zip(rows, CENTRES):
        assert row["vin"] == pytest.approx(centre(code, values), abs=1e-9)
        # half an lsb at the top plates, negative when the input lies above the d0 threshold
        sign = -1.0 if code % 2 else 1.0
        gain = 512 * values["unit_ff"] / (512 * values["unit_ff"] + values["top_other_p_ff"])
        assert row["d0_mv"] == pytest.approx(sign * 500 * lsb(values) * gain, rel=1e-6)


def test_light_msb_group_is_corrected_to_half_an_lsb(model, tmp_path):
    values = read_params()
    values["weight_p_a8"] = 127.6
    path = write_params(tmp_path, values)
    normal = threshold(values, msb_levels(False)) / lsb(values)
    swapped = threshold(values, msb_levels(True)) / lsb(values)
    assert normal == pytest.approx(0.2, abs=0.01) and swapped == pytest.approx(-0.2, abs=0.01)

    steps = [0.01 * k - 0.6 for k in range(121)]
    result, rows = run(model, tmp_path, path, [step * lsb(values) for step in steps])
    assert result.returncode == 0, result.stderr
    assert all(row["flag"] == 0 for row in rows)
    for step, row in zip(steps, rows):
        if abs(step - normal) > 0.006:
            assert row["code"] == (512 if step > normal else 511)
        if abs(step - swapped) > 0.006:
            assert row["swapped"] == (512 if step > swapped else 511)
        if abs(step - normal) > 0.006 and abs(step - swapped) > 0.006:
            expected = 511.0 + 0.5 * (step > swapped) + 0.5 * (step > normal)
            assert row["dout"] + row["dhalf"] / 2.0 == expected
    # the corrected output steps through 511.5 centred on the ideal transition
    assert abs((normal + swapped) / 2.0) < 0.01


def test_heavy_msb_group_flags_between_transition_and_check(model, tmp_path):
    values = read_params()
    values["weight_p_a8"] = 128.4
    path = write_params(tmp_path, values)
    normal = threshold(values, msb_levels(False)) / lsb(values)
    check = threshold(values, check_512_levels()) / lsb(values)
    assert normal == pytest.approx(-0.2, abs=0.01) and check == pytest.approx(0.2, abs=0.01)

    steps = [0.02 * k - 0.5 for k in range(51)]
    result, rows = run(model, tmp_path, path, [step * lsb(values) for step in steps])
    assert result.returncode == 0, result.stderr
    for step, row in zip(steps, rows):
        if abs(step - normal) > 0.006 and abs(step - check) > 0.006:
            inside = normal < step < check
            assert row["flag"] == int(inside)
            assert row["code"] == (512 if step > normal else 511)
            if inside:
                assert (row["dout"], row["dhalf"]) == (512, 0)


@pytest.mark.parametrize("corr2", [0, 1])
def test_two_units_on_a8_reach_two_codes_with_corr2(model, tmp_path, corr2):
    values = read_params()
    values["weight_p_a8"] = 130.0
    path = write_params(tmp_path, values)
    # across the MSB transition and across code 256, in tenths of an LSB off the code edges
    steps = [0.1 * k + 0.05 for k in range(-40, 40)] + [0.1 * k + 0.05 - 256 for k in range(-30, 30)]
    result, rows = run(model, tmp_path, path, [step * lsb(values) for step in steps], [f"+corr2={corr2}"])
    assert result.returncode == 0, result.stderr
    reach = 1 + corr2
    steps_taken, flagged = [], []
    for input_lsb, row in zip(steps, rows):
        step = 2 * row["dout"] + row["dhalf"] - 2 * row["code"]
        if row["flag"]:
            assert step == 0
            flagged.append(input_lsb)
            continue
        # C' follows the swapped role's own code up to the reach and saturates there
        own = row["swapped"] - row["code"]
        assert step == max(-reach, min(reach, own))
        steps_taken.append(step)
    assert steps_taken.count(reach) > 0 and steps_taken.count(-reach) > 0
    # The one-LSB check fails in the far part of every widened bin. With CORR2 only the swapped MSB
    # transitions, out of order beside mid-scale, contradict each other.
    assert flagged
    if corr2:
        assert all(abs(value) < 1.5 for value in flagged)
    else:
        assert any(abs(value) > 100 for value in flagged)


@pytest.mark.parametrize("corr2", [0, 1])
def test_sine_frequency_follows_the_conversion_length(model, tmp_path, corr2):
    # sixteen cycles over 64 conversions repeat every fourth conversion only at the right rate
    result, rows = run(model, tmp_path, NOMINAL, None,
                       ["+stimulus=sine", "+conversions=64", "+cycles=16", "+amplitude=0.9", f"+corr2={corr2}"])
    assert result.returncode == 0, result.stderr
    for first, later in zip(rows, rows[4:]):
        assert later["vin"] == pytest.approx(first["vin"], abs=1e-6)


@pytest.mark.parametrize("shift", [3, -2])
def test_comparator_offset_shifts_codes(model, tmp_path, shift):
    values = read_params()
    gain = 512 * values["unit_ff"] / (512 * values["unit_ff"] + values["top_other_p_ff"])
    values["cmp_offset_mv"] = shift * 1000 * lsb(values) * gain
    path = write_params(tmp_path, values)
    result, rows = run(model, tmp_path, path, [centre(code, values) for code in CENTRES])
    assert result.returncode == 0, result.stderr
    assert [row["code"] for row in rows] == [code + shift for code in CENTRES]
    assert [row["dout"] for row in rows] == [code + shift for code in CENTRES]


def test_track_static_error_scales_the_input(model, tmp_path):
    values = read_params()
    values["track_static_mv_1"] = 12.0
    path = write_params(tmp_path, values)
    # one percent of each half's level, so one percent of the differential input
    inputs = [centre(code, values) / 1.01 for code in CENTRES]
    result, rows = run(model, tmp_path, path, inputs)
    assert result.returncode == 0, result.stderr
    assert [row["code"] for row in rows] == CENTRES


@pytest.mark.parametrize("mode", ["fast", "slow"])
def test_leak_droop(model, tmp_path, mode):
    values = read_params()
    values["top_other_n_ff"] = 300.0
    quiet = write_params(tmp_path, values, "quiet.params")
    current_pa = 200.0
    values["leak_pa_0"] = values["leak_pa_1"] = current_pa
    leaky = write_params(tmp_path, values, "leaky.params")
    inputs = [centre(code, values) for code in (204, 511, 819)]

    result, before = run(model, tmp_path, quiet, inputs, [f"+mode={mode}"])
    assert result.returncode == 0, result.stderr
    result, after = run(model, tmp_path, leaky, inputs, [f"+mode={mode}"])
    assert result.returncode == 0, result.stderr

    # the same current into both plates raises the smaller plate more, so d0 rises
    charge_fc = current_pa * D0_PERIODS * PERIOD_NS[mode] * 1e-6
    total_p = 512 * values["unit_ff"] + values["top_other_p_ff"]
    total_n = 512 * values["unit_ff"] + values["top_other_n_ff"]
    expected_mv = 1000 * charge_fc * (1 / total_p - 1 / total_n)
    for old, new in zip(before, after):
        assert new["code"] == old["code"]
        assert new["d0_mv"] - old["d0_mv"] == pytest.approx(expected_mv, rel=1e-3)


def test_missing_parameter_fails(model, tmp_path):
    values = read_params()
    del values["vcm"]
    result, rows = run(model, tmp_path, write_params(tmp_path, values), [0.0])
    assert result.returncode != 0 and not rows
    assert "vcm" in result.stdout + result.stderr


@pytest.mark.parametrize("line", ["vref 1.0x", "vref", "vref 1.0 V", "vref one", "weight_p_a8 128"])
def test_garbled_parameter_fails(model, tmp_path, line):
    path = tmp_path / "garbled.params"
    path.write_text(NOMINAL.read_text() + line + "\n")
    result, rows = run(model, tmp_path, path, [0.0])
    assert result.returncode != 0 and not rows


def test_seed_needs_its_own_offset(model, tmp_path):
    result, rows = run(model, tmp_path, NOMINAL, [0.0], ["+seed=1"])
    assert result.returncode != 0 and "cmp_offset_seed_1" in result.stdout + result.stderr
    result, rows = run(model, tmp_path, NOMINAL, [0.0], ["+seed=1", "+mismatch=0"])
    assert result.returncode == 0 and len(rows) == 1


def test_missing_parameter_file_fails(model, tmp_path):
    result, rows = run(model, tmp_path, tmp_path / "absent.params", [0.0])
    assert result.returncode != 0 and not rows


def ideal_code(vin, values):
    return min(1023, max(0, math.floor(vin / lsb(values) + 512.0)))


def test_ramp_walks_every_code(model, tmp_path):
    values = read_params()
    result, rows = run(model, tmp_path, NOMINAL, None,
                       ["+stimulus=ramp", "+conversions=1024", f"+ramp_from={centre(0, values)!r}",
                        f"+ramp_to={centre(1023, values)!r}"])
    assert result.returncode == 0, result.stderr
    assert [row["code"] for row in rows] == list(range(1024))
    assert all(row["dout"] == row["code"] and row["flag"] == 0 for row in rows)


def test_sine_samples_convert_to_their_codes(model, tmp_path):
    values = read_params()
    result, rows = run(model, tmp_path, NOMINAL, None,
                       ["+stimulus=sine", "+conversions=64", "+cycles=7", "+amplitude=0.9"])
    assert result.returncode == 0, result.stderr
    assert len(rows) == 64
    assert max(row["vin"] for row in rows) == pytest.approx(0.9, abs=0.01)
    assert min(row["vin"] for row in rows) == pytest.approx(-0.9, abs=0.01)
    for row in rows:
        assert row["code"] == ideal_code(row["vin"], values)


# The model benches build the model with Verilator, these tests run it in Icarus. With CORR2 every
# other sampling instant falls on half a nanosecond, which Verilator once rounded inside functions.
@pytest.mark.parametrize("corr2", [0, 1])
def test_verilator_gives_the_same_codes(model, tmp_path, corr2):
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed")
    build = tmp_path / "verilated"
    subprocess.run(["verilator", "--binary", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module",
                    "tb_model", "--Mdir", str(build), "-o", "model"] + [str(ROOT / name) for name in SOURCES],
                   check=True, capture_output=True)
    values = read_params()
    values["weight_p_a8"] += 0.4
    values["cmp_noise_mv"] = 0.5
    values["sampled_noise_mv"] = 0.1
    values["cmp_offset_seed_3"] = 1.2
    values["track_lag_ns_0"] = values["track_lag_ns_1"] = 4.5
    params = write_params(tmp_path, values)
    arguments = [f"+params={params}", "+seed=3", "+stimulus=sine", "+conversions=256", "+cycles=127",
                 "+amplitude=0.98", f"+corr2={corr2}"]
    records = {}
    for name, command in (("icarus", ["vvp", "-n", str(model)]), ("verilator", [str(build / "model")])):
        out = tmp_path / f"{name}.txt"
        subprocess.run(command + arguments + [f"+out={out}"], cwd=tmp_path, check=True, capture_output=True)
        records[name] = [line.split() for line in out.read_text().splitlines()]
    assert len(records["icarus"]) == 256
    for icarus, verilator in zip(records["icarus"], records["verilator"]):
        assert icarus[2:6] == verilator[2:6] and icarus[7] == verilator[7]
        assert float(icarus[1]) == pytest.approx(float(verilator[1]), abs=1e-8)
        assert float(icarus[6]) == pytest.approx(float(verilator[6]), abs=1e-5)
