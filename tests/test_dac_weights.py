import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "array" / "dac_weights.py"
CASES = ROOT / "tests" / "cases"
NOMINAL = {8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
NAMES = [f"{half}{bank}{index}" for half in "pn" for bank in "ab" for index in range(8, -1, -1)]
# a top-plate step of one unit, volts
UNIT_STEP = 1.885e-3


def nominal_units():
    return {name: float(NOMINAL[int(name[2])]) for name in NAMES}


def write_log(path, units, scale=UNIT_STEP, skip=(), extra_lines=()):
    lines = ["Circuit: dac_weights", "low_pa8             =  6.355e-01"]
    for name in NAMES:
        if name not in skip:
            lines.append(f"step_{name} = {units[name] * scale:.10e}")
    lines.extend(extra_lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(log, env=None):
    args = [sys.executable, str(SCRIPT)] + ([str(log)] if log is not None else [])
    return subprocess.run(args, capture_output=True, text=True, env=env)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_nominal_steps_give_nominal_weights(tmp_path):
    result = run(write_log(tmp_path / "run.log", nominal_units()))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for name in NAMES:
        assert found[f"weight_{name}"] == pytest.approx(NOMINAL[int(name[2])], abs=1e-5)
    assert found["max_deviation_units"] == pytest.approx(0, abs=1e-5)
    assert found["sum_pa"] == pytest.approx(256, abs=1e-5)
    assert found["sum_diff_n"] == pytest.approx(0, abs=1e-5)


def test_weights_do_not_depend_on_the_step_scale(tmp_path):
    result = run(write_log(tmp_path / "run.log", nominal_units(), scale=2 * UNIT_STEP))
    assert figures(result.stdout)["weight_pa8"] == pytest.approx(128, abs=1e-5)


def test_one_unit_added_to_a_group(tmp_path):
    units = nominal_units()
    units["pa5"] += 1
    found = figures(run(write_log(tmp_path / "run.log", units)).stdout)
    assert found["weight_pa5"] == pytest.approx(17 * 512 / 513, abs=1e-4)
    assert found["weight_pa8"] == pytest.approx(128 * 512 / 513, abs=1e-4)
    assert found["weight_na5"] == pytest.approx(16, abs=1e-5)
    assert found["max_deviation_units"] == pytest.approx(17 * 512 / 513 - 16, abs=1e-4)
    assert found["sum_diff_p"] == pytest.approx(512 / 513, abs=1e-4)
    assert found["max_pair_diff_units"] == pytest.approx(512 / 513, abs=1e-4)


def test_a_light_bank_b_gives_a_positive_difference(tmp_path):
    units = nominal_units()
    units["nb7"] -= 0.25
    units["na7"] += 0.25
    found = figures(run(write_log(tmp_path / "run.log", units)).stdout)
    assert found["sum_diff_n"] == pytest.approx(0.5, abs=1e-4)
    assert found["sum_diff_p"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("largest_first", [True, False])
def test_largest_deviation_in_either_order(tmp_path, largest_first):
    units = nominal_units()
    deviations = [-0.8, 0.5, 0.3] if largest_first else [0.3, 0.5, -0.8]
    for name, deviation in zip(["pa8", "pa7", "pa6"], deviations):
        units[name] += deviation
    units["nb2"] += 0.2
    units["nb1"] -= 0.2
    found = figures(run(write_log(tmp_path / "run.log", units)).stdout)
    assert found["max_deviation_units"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("larger_in", ["p", "n"])
def test_largest_pair_difference_in_either_half(tmp_path, larger_in):
    units = nominal_units()
    other = "n" if larger_in == "p" else "p"
    units[f"{larger_in}a6"] += 0.3
    units[f"{larger_in}a5"] -= 0.3
    units[f"{other}b4"] += 0.1
    units[f"{other}b3"] -= 0.1
    found = figures(run(write_log(tmp_path / "run.log", units)).stdout)
    assert found["max_pair_diff_units"] == pytest.approx(0.3, abs=1e-4)


def test_reversed_bank_is_seen(tmp_path):
    units = nominal_units()
    for index in range(9):
        units[f"pa{index}"] = float(NOMINAL[8 - index])
    found = figures(run(write_log(tmp_path / "run.log", units)).stdout)
    assert found["max_deviation_units"] == pytest.approx(127, abs=1e-4)
    assert found["sum_diff_p"] == pytest.approx(0, abs=1e-5)


def test_missing_log_fails(tmp_path):
    assert run(tmp_path / "absent.log").returncode != 0


def test_missing_step_fails(tmp_path):
    assert run(write_log(tmp_path / "run.log", nominal_units(), skip=("nb0",))).returncode != 0


def test_repeated_step_fails(tmp_path):
    log = write_log(tmp_path / "run.log", nominal_units(), extra_lines=("step_pa3 = 7.54e-03",))
    assert run(log).returncode != 0


def test_falling_step_fails(tmp_path):
    units = nominal_units()
    units["pb2"] = -2.0
    assert run(write_log(tmp_path / "run.log", units)).returncode != 0


def test_garbled_log_fails():
    result = run(CASES / "dac_weights_garbled.log")
    assert result.returncode != 0
    assert "max_deviation_units" not in result.stdout


def test_no_log_named_fails():
    assert run(None, env={"PATH": "/usr/bin:/bin"}).returncode != 0
