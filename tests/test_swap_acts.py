import math
import subprocess
import sys
from pathlib import Path

import pytest

from test_eight_point_error import write_table

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "converter" / "swap_acts.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "converter"))
from swap_acts import ChargeModel, ModelError, parse_extra  # noqa: E402

VREF = 1.0
VICM = 0.6
LSB = VREF / 512
BELOW = -106.9 * LSB
ABOVE = 56.94 * LSB
TWO_ABOVE = 252.87 * LSB
TWO_BELOW = -252.89 * LSB


def model(extra=None):
    return ChargeModel(VREF, VICM, parse_extra(extra or []))


@pytest.mark.parametrize("code", [1, 51, 255, 256, 511, 512, 513, 768, 1000, 1022])
def test_nominal_dac_is_an_ideal_quantiser(code):
    nominal = model()
    vd = (code - 511.5) * LSB
    assert nominal.convert(vd, False)[0] == code
    assert nominal.convert(vd, True)[0] == code
    assert nominal.transition(code, False) == pytest.approx((code - 512) * LSB, abs=1e-9)


@pytest.mark.parametrize("k, shift", [(405, 1.0), (300, 1.0), (512, 1.0), (569, -1.0), (700, -1.0),
                                      (900, 0.0), (100, 0.0)])
def test_one_unit_on_a8_moves_the_swapped_transitions(k, shift):
    extra = model(["pa8=1"])
    moved = (extra.transition(k, True) - extra.transition(k, False)) / LSB
    assert moved == pytest.approx(shift, abs=0.01)


def test_bank_b_moves_them_the_other_way():
    extra = model(["pb8=1"])
    assert (extra.transition(405, True) - extra.transition(405, False)) / LSB == pytest.approx(-1.0, abs=0.01)
    assert (extra.transition(569, True) - extra.transition(569, False)) / LSB == pytest.approx(1.0, abs=0.01)


def test_two_units_move_them_twice_as_far():
    extra = model(["pa8=2"])
    assert (extra.transition(405, True) - extra.transition(405, False)) / LSB == pytest.approx(2.0, abs=0.02)


def test_bench_inputs_give_both_directions():
    extra = model(["pa8=1"])
    below = extra.expect(BELOW)
    above = extra.expect(ABOVE)
    assert (below["code"], below["swapped"], below["dout"], below["dhalf"], below["flag"]) == (405, 404, 404, 1, 0)
    assert (above["code"], above["swapped"], above["dout"], above["dhalf"], above["flag"]) == (568, 569, 568, 1, 0)
    assert below["margin_lsb"] > 0.45 and above["margin_lsb"] > 0.45


def test_failed_check_keeps_the_code():
    # at mid-scale the d0-unit check lands on the wrong side of the msb transition
    result = model(["pa8=1"]).expect(0.0)
    assert (result["code"], result["dout"], result["dhalf"], result["flag"]) == (512, 512, 0, 1)


def test_beyond_one_lsb_is_refused():
    with pytest.raises(ModelError):
        model(["pa8=3"]).expect(-107.5 * LSB)


@pytest.mark.parametrize("item", ["pa9=1", "pc8=1", "pa8", "pa8=one", "xa8=1"])
def test_garbled_extra_is_refused(item):
    with pytest.raises(ModelError):
        parse_extra([item])


def test_repeated_extra_is_refused():
    with pytest.raises(ModelError):
        parse_extra(["pa8=1", "pa8=0.5"])


def outputs(result):
    return result["code"], result["swapped"], result["dout"], result["dhalf"], result["flag"]


@pytest.mark.parametrize("units, above, below", [
    (2, (764, 766, 765, 0, 0), (259, 257, 258, 0, 0)),
    (1, (764, 765, 764, 1, 0), (259, 258, 258, 1, 0)),
    (0, (764, 764, 764, 0, 0), (259, 259, 259, 0, 0)),
])
def test_two_lsb_bench_inputs(units, above, below):
    extra = model([f"pa8={units}"] if units else [])
    assert outputs(extra.expect(TWO_ABOVE, corr2=True)) == above
    assert outputs(extra.expect(TWO_BELOW, corr2=True)) == below
    if units:
        assert extra.expect(TWO_ABOVE, corr2=True)["margin_lsb"] > 0.35
        assert extra.expect(TWO_BELOW, corr2=True)["margin_lsb"] > 0.35


def test_two_lsb_margin_counts_the_cycle_17_edge():
    extra = model(["pa8=2"])
    distance = abs(TWO_ABOVE - extra.transition(766, True)) / LSB
    assert extra.expect(TWO_ABOVE, corr2=True)["margin_lsb"] == pytest.approx(distance, abs=1e-9)


def test_two_lsb_refuses_a_swapped_role_that_is_not_monotonic():
    with pytest.raises(ModelError):
        model(["pa8=2", "na8=-2"]).expect(1.05 * LSB, corr2=True)


def test_two_lsb_mode_saturates_at_two_codes():
    extra = model(["pa8=3"])
    vd = 250.25 * LSB
    assert extra.convert(vd, True)[0] - extra.convert(vd, False)[0] == 3
    assert outputs(extra.expect(vd, corr2=True)) == (761, 763, 762, 0, 0)


def test_two_lsb_mode_stops_at_the_ends_of_the_range():
    assert outputs(model(["na0=2"]).expect(510.5 * LSB, corr2=True)) == (1022, 1023, 1022, 1, 0)
    assert outputs(model(["pa0=2"]).expect(-510.5 * LSB, corr2=True)) == (1, 0, 0, 1, 0)


def test_two_lsb_mode_flags_contradicting_swapped_edges():
    # two units on a8 make the swapped msb transitions cross, so mid-scale lies below T'(512) and above T'(513)
    extra = model(["pa8=2"])
    assert extra.transition(513, True) < 0.5 * LSB < extra.transition(512, True)
    assert outputs(extra.expect(0.5 * LSB, corr2=True)) == (512, 512, 512, 0, 1)


@pytest.mark.parametrize("vd, code, flag", [(515 * LSB, 1023, 1), (-515 * LSB, 0, 1),
                                           (511.9 * LSB, 1023, 0), (-511.9 * LSB, 0, 0)])
def test_two_lsb_mode_flags_over_range(vd, code, flag):
    result = model().expect(vd, corr2=True)
    assert (result["code"], result["dout"], result["dhalf"], result["flag"]) == (code, code, 0, flag)


def test_failed_check_no_longer_withholds_the_correction():
    extra = model(["pa8=1"])
    assert outputs(extra.expect(0.0)) == (512, 511, 512, 0, 1)
    assert outputs(extra.expect(0.0, corr2=True)) == (512, 511, 511, 1, 0)


def run(table, *extra_args, count=2, extra=("pa8=1",), vicm=True):
    args = [sys.executable, str(SCRIPT), str(table), "--count", str(count), "--vref", str(VREF)]
    if vicm:
        args += ["--vicm", str(VICM)]
    for item in extra:
        args += ["--extra", item]
    return subprocess.run(args + list(extra_args), capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_expected_outputs_give_no_mismatch(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0), (568, 1, 0)], [BELOW, ABOVE])
    result = run(tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "mismatches") == 0
    assert figure(result.stdout, "swapped_above") == 1
    assert figure(result.stdout, "swapped_below") == 1


@pytest.mark.parametrize("outputs, count", [
    ([(405, 0, 0), (568, 0, 0)], 2),
    ([(404, 1, 0), (568, 1, 1)], 1),
    ([(404, 0, 0), (568, 1, 0)], 1),
    ([(404, 1, 0), (569, 1, 0)], 1),
])
def test_each_wrong_output_counts(tmp_path, outputs, count):
    write_table(tmp_path / "t.dat", outputs, [BELOW, ABOVE])
    assert figure(run(tmp_path / "t.dat").stdout, "mismatches") == count


def test_inputs_in_the_other_order(tmp_path):
    write_table(tmp_path / "t.dat", [(568, 1, 0), (404, 1, 0)], [ABOVE, BELOW])
    assert figure(run(tmp_path / "t.dat").stdout, "mismatches") == 0


def test_swapped_sign_of_the_input_is_wrong(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0), (568, 1, 0)], [-BELOW, -ABOVE])
    result = run(tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "mismatches") == 2


def test_input_near_a_threshold_fails(tmp_path):
    near = BELOW + 0.4 * LSB
    write_table(tmp_path / "t.dat", [(404, 1, 0), (568, 1, 0)], [near, ABOVE])
    assert run(tmp_path / "t.dat").returncode != 0


def test_one_direction_alone_fails(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0), (404, 1, 0)], [BELOW, BELOW])
    assert run(tmp_path / "t.dat").returncode != 0


def test_no_capacitor_in_the_model_fails(tmp_path):
    write_table(tmp_path / "t.dat", [(405, 0, 0), (568, 0, 0)], [BELOW, ABOVE])
    assert run(tmp_path / "t.dat", extra=()).returncode != 0


def test_too_few_conversions_fail(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0)], [BELOW])
    assert run(tmp_path / "t.dat").returncode != 0


def test_missing_table_fails(tmp_path):
    assert run(tmp_path / "absent.dat").returncode != 0


def test_garbled_table_fails():
    assert run(CASES / "eight_point_garbled.dat").returncode != 0


def test_missing_common_mode_fails(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0), (568, 1, 0)], [BELOW, ABOVE])
    assert run(tmp_path / "t.dat", vicm=False).returncode != 0


def test_garbled_extra_fails(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0), (568, 1, 0)], [BELOW, ABOVE])
    assert run(tmp_path / "t.dat", extra=("pa8:1",)).returncode != 0


def test_two_lsb_expected_outputs_give_no_mismatch(tmp_path):
    write_table(tmp_path / "t.dat", [(765, 0, 0), (258, 0, 0)], [TWO_ABOVE, TWO_BELOW])
    result = run(tmp_path / "t.dat", "--corr2", extra=("pa8=2",))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "mismatches") == 0
    assert figure(result.stdout, "swapped_two_above") == 1
    assert figure(result.stdout, "swapped_two_below") == 1


@pytest.mark.parametrize("outputs, count", [
    ([(764, 1, 0), (258, 1, 0)], 2),
    ([(764, 0, 0), (259, 0, 0)], 2),
    ([(765, 0, 1), (258, 0, 0)], 1),
    ([(765, 0, 0), (258, 1, 0)], 1),
])
def test_two_lsb_wrong_outputs_count(tmp_path, outputs, count):
    write_table(tmp_path / "t.dat", outputs, [TWO_ABOVE, TWO_BELOW])
    assert figure(run(tmp_path / "t.dat", "--corr2", extra=("pa8=2",)).stdout, "mismatches") == count


def test_two_lsb_inputs_in_the_other_order(tmp_path):
    write_table(tmp_path / "t.dat", [(258, 0, 0), (765, 0, 0)], [TWO_BELOW, TWO_ABOVE])
    assert figure(run(tmp_path / "t.dat", "--corr2", extra=("pa8=2",)).stdout, "mismatches") == 0


def test_two_lsb_swapped_sign_of_the_input_is_wrong(tmp_path):
    write_table(tmp_path / "t.dat", [(765, 0, 0), (258, 0, 0)], [-TWO_ABOVE, -TWO_BELOW])
    result = run(tmp_path / "t.dat", "--corr2", extra=("pa8=2",))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "mismatches") == 2


def test_two_lsb_needs_two_codes_each_way(tmp_path):
    write_table(tmp_path / "t.dat", [(765, 0, 0), (765, 0, 0)], [TWO_ABOVE, TWO_ABOVE])
    assert run(tmp_path / "t.dat", "--corr2", extra=("pa8=2",)).returncode != 0


def test_two_lsb_with_one_unit_in_the_model_fails(tmp_path):
    write_table(tmp_path / "t.dat", [(765, 0, 0), (258, 0, 0)], [TWO_ABOVE, TWO_BELOW])
    assert run(tmp_path / "t.dat", "--corr2", extra=("pa8=1",)).returncode != 0


def test_one_lsb_inputs_fail_in_the_two_lsb_mode(tmp_path):
    write_table(tmp_path / "t.dat", [(404, 1, 0), (568, 1, 0)], [BELOW, ABOVE])
    assert run(tmp_path / "t.dat", "--corr2").returncode != 0


def test_two_lsb_missing_table_fails(tmp_path):
    assert run(tmp_path / "absent.dat", "--corr2", extra=("pa8=2",)).returncode != 0


def test_two_lsb_garbled_table_fails():
    assert run(CASES / "eight_point_garbled.dat", "--corr2", extra=("pa8=2",)).returncode != 0
