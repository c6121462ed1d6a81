import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "converter" / "eight_point_error.py"
CASES = ROOT / "tests" / "cases"
CODES = [51, 204, 358, 511, 512, 665, 819, 972]
VREF = 1.0
PERIOD = 1e-6


def centre(code, vref=VREF):
    return (code - 511.5) * vref / 512.0


def quantise(vd, gain=1.0, vref=VREF):
    return min(1023, max(0, math.floor(gain * vd * 512.0 / vref + 512.0)))


def write_table(path, outputs, vds):
    """One row every 1 ns; each conversion's result appears with EOC at its end."""
    header = ["time", "v(eoc)"] + [f"v(dout{k})" for k in range(9, -1, -1)] + ["v(dhalf)", "v(flag)", "v(vd)"]
    rows = [" ".join(header)]
    steps = int(PERIOD / 1e-9)
    shown = (0, 0, 0)
    for number in range(len(outputs) + 1):
        for step in range(steps):
            time = (number * steps + step) * 1e-9
            eoc = 0.0
            if number > 0 and step < 62:
                eoc = 1.0
            if number > 0 and step == 0:
                shown = outputs[number - 1]
            code, half, flag = shown
            vd = vds[min(number, len(vds)) - 1] if step < 31 and number > 0 else vds[min(number, len(vds) - 1)]
            bits = [float((code >> k) & 1) for k in range(9, -1, -1)]
            rows.append(" ".join(f"{value:.6g}" for value in [time, eoc] + bits + [half, flag, vd]))
    path.write_text("\n".join(rows) + "\n")


def run(table, *extra, env_vref=True):
    args = [sys.executable, str(SCRIPT), str(table)] + list(extra)
    if env_vref:
        args += ["--vref", str(VREF)]
    return subprocess.run(args, capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_ideal_quantiser_gives_zero(tmp_path):
    vds = [centre(code) for code in CODES]
    write_table(tmp_path / "t.dat", [(quantise(vd), 0, 0) for vd in vds], vds)
    result = run(tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "max_error_lsb") == 0.0
    assert [figure(result.stdout, f"code_{n}") for n in range(1, 9)] == CODES


def test_gain_error_gives_one_lsb_at_nine_tenths(tmp_path):
    vds = [centre(code) for code in CODES]
    outputs = [(quantise(vd, gain=1.0016), 0, 0) for vd in vds]
    write_table(tmp_path / "t.dat", outputs, vds)
    result = run(tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "max_error_lsb") == 1.0
    assert outputs[0][0] == 50 and outputs[-1][0] == 973


def test_half_code_counts_half_an_lsb(tmp_path):
    vds = [centre(code) for code in CODES]
    outputs = [(quantise(vd), 0, 0) for vd in vds]
    outputs[3] = (outputs[3][0], 1, 0)
    write_table(tmp_path / "t.dat", outputs, vds)
    assert figure(run(tmp_path / "t.dat").stdout, "max_error_lsb") == 0.5


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_is_found_in_either_order(tmp_path, worst):
    vds = [centre(code) for code in CODES]
    outputs = [(quantise(vd), 0, 0) for vd in vds]
    other = 7 - worst
    outputs[worst] = (outputs[worst][0] + 3, 0, 0)
    outputs[other] = (outputs[other][0] - 1, 0, 0)
    write_table(tmp_path / "t.dat", outputs, vds)
    assert figure(run(tmp_path / "t.dat").stdout, "max_error_lsb") == 3.0


def test_sign_of_input_matters(tmp_path):
    vds = [-centre(code) for code in CODES]
    write_table(tmp_path / "t.dat", [(quantise(-vd), 0, 0) for vd in vds], vds)
    assert figure(run(tmp_path / "t.dat").stdout, "max_error_lsb") > 800


def test_reference_scales_the_lsb(tmp_path):
    vds = [centre(code, vref=0.5) for code in CODES]
    write_table(tmp_path / "t.dat", [(code, 0, 0) for code in CODES], vds)
    result = run(tmp_path / "t.dat", "--vref", "0.5", env_vref=False)
    assert figure(result.stdout, "max_error_lsb") == 0.0
    assert figure(run(tmp_path / "t.dat").stdout, "max_error_lsb") > 200


def test_too_few_conversions_fail(tmp_path):
    vds = [centre(code) for code in CODES[:5]]
    write_table(tmp_path / "t.dat", [(quantise(vd), 0, 0) for vd in vds], vds)
    assert run(tmp_path / "t.dat").returncode != 0


def test_missing_table_fails(tmp_path):
    assert run(tmp_path / "absent.dat").returncode != 0


def test_garbled_table_fails():
    assert run(CASES / "eight_point_garbled.dat").returncode != 0


def test_missing_reference_fails(tmp_path):
    vds = [centre(code) for code in CODES]
    write_table(tmp_path / "t.dat", [(quantise(vd), 0, 0) for vd in vds], vds)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "t.dat")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


@pytest.mark.parametrize("shift", [3, -3])
def test_line_gives_an_offset_with_its_sign(tmp_path, shift):
    vds = [centre(code) for code in CODES]
    write_table(tmp_path / "t.dat", [(quantise(vd) + shift, 0, 0) for vd in vds], vds)
    result = run(tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "offset_error_lsb") == pytest.approx(shift, abs=1e-6)
    assert figure(result.stdout, "gain_error_lsb") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gain", [1.004, 0.996])
def test_line_gives_a_gain_error_with_its_sign(tmp_path, gain):
    # codes of 1 + g over 8 code centres: g times 1024 LSB over the full scale, within the output's step
    vds = [centre(code) for code in CODES]
    write_table(tmp_path / "t.dat", [(quantise(vd, gain=gain), 0, 0) for vd in vds], vds)
    result = run(tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "gain_error_lsb") == pytest.approx((gain - 1) * 1024, abs=0.6)
    assert abs(figure(result.stdout, "offset_error_lsb")) < 0.3


def test_one_input_gives_no_line(tmp_path):
    vds = [centre(511)] * 8
    write_table(tmp_path / "t.dat", [(511, 0, 0)] * 8, vds)
    result = run(tmp_path / "t.dat")
    assert result.returncode != 0
    assert "offset_error_lsb" not in result.stdout
