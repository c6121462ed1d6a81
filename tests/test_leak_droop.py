from pathlib import Path

import pytest

from printed import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "switches" / "leak_droop.py"
CASES = ROOT / "tests" / "cases" / "leak_droop"
CAPACITANCE = 1.0e-12
VREF = 1.0
# one LSB of charge on 1 pF is 1.953125 fC, so 240.385 pA for 8.125 us is exactly one LSB
ONE_LSB_PA = 1.953125e-15 / 8.125e-6 * 1e12


def write_sweep(path, reset, comparator, low=0.15, high=1.15, points=101):
    rows = [" v-sweep v(plate) i(vresetp) i(vresetn) i(vcomparep) i(vcomparen)"]
    for index in range(points):
        plate = low + (high - low) * index / (points - 1)
        values = [plate, plate, reset(plate), reset(plate), comparator(plate), comparator(plate)]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def write_capacitance(path, value=CAPACITANCE):
    path.write_text(f" frequency dac_capacitance\n 1.0e+06 {value:.10e}\n")


def run(sweep, capacitance, *extra):
    code, figures, _ = run_script(SCRIPT, "--sweep", sweep, "--capacitance", capacitance, "--vref", VREF, *extra)
    return code, figures


def test_one_lsb_of_current(tmp_path):
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: ONE_LSB_PA * 1e-12, lambda plate: 0.0)
    write_capacitance(capacitance)
    code, figures = run(sweep, capacitance)
    assert code == 0
    assert figures["reset_droop_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["plate_droop_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["comparator_droop_lsb"] == 0
    assert figures["differential_droop_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dac_capacitance_ff"] == pytest.approx(1000)


def test_opposite_currents_add_between_plates(tmp_path):
    # +1 LSB at the low end, -1 LSB at the high end: a plate at each end drifts apart by 2 LSB
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: ONE_LSB_PA * 1e-12 * (1.3 - 2 * plate), lambda plate: 0.0)
    write_capacitance(capacitance, 2 * CAPACITANCE)
    code, figures = run(sweep, capacitance)
    assert code == 0
    assert figures["reset_low_pa"] == pytest.approx(ONE_LSB_PA, rel=1e-3)
    assert figures["reset_high_pa"] == pytest.approx(-ONE_LSB_PA, rel=1e-3)
    assert figures["plate_droop_lsb"] == pytest.approx(0.5, rel=1e-3)
    assert figures["differential_droop_lsb"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("peak", [0.2, 1.1])
def test_worst_plate_at_either_end(tmp_path, peak):
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: 0.0, lambda plate: -ONE_LSB_PA * 1e-12 * max(0.0, 1 - 20 * abs(plate - peak)))
    write_capacitance(capacitance)
    code, figures = run(sweep, capacitance)
    assert code == 0
    assert figures["comparator_droop_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["reset_droop_lsb"] == 0


def test_the_two_leaks_add_on_a_plate(tmp_path):
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: 0.25 * ONE_LSB_PA * 1e-12, lambda plate: 0.5 * ONE_LSB_PA * 1e-12)
    write_capacitance(capacitance)
    code, figures = run(sweep, capacitance)
    assert code == 0
    assert figures["plate_droop_lsb"] == pytest.approx(0.75, rel=1e-3)


def test_a_shorter_hold_scales_the_droop(tmp_path):
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: ONE_LSB_PA * 1e-12, lambda plate: 0.0)
    write_capacitance(capacitance)
    code, figures = run(sweep, capacitance, "--hold-us", str(8.125 / 10))
    assert code == 0
    assert figures["reset_droop_lsb"] == pytest.approx(0.1, rel=1e-3)


def test_sweep_short_of_the_plate_range_fails(tmp_path):
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: 1e-12, lambda plate: 0.0, low=0.3)
    write_capacitance(capacitance)
    code, figures = run(sweep, capacitance)
    assert code != 0 and figures == {}


def test_garbled_sweep_fails(tmp_path):
    capacitance = tmp_path / "cap.dat"
    write_capacitance(capacitance)
    code, figures = run(CASES / "garbled.dat", capacitance)
    assert code != 0 and figures == {}


def test_missing_sweep_fails(tmp_path):
    capacitance = tmp_path / "cap.dat"
    write_capacitance(capacitance)
    code, figures = run(tmp_path / "absent.dat", capacitance)
    assert code != 0 and figures == {}


def test_missing_capacitance_fails(tmp_path):
    sweep = tmp_path / "sweep.dat"
    write_sweep(sweep, lambda plate: 1e-12, lambda plate: 0.0)
    code, figures = run(sweep, tmp_path / "absent.dat")
    assert code != 0 and figures == {}


def test_zero_capacitance_fails(tmp_path):
    sweep, capacitance = tmp_path / "sweep.dat", tmp_path / "cap.dat"
    write_sweep(sweep, lambda plate: 1e-12, lambda plate: 0.0)
    write_capacitance(capacitance, 0.0)
    code, figures = run(sweep, capacitance)
    assert code != 0 and figures == {}
