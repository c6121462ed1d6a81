import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

PERIOD = 62.5e-9


def plates(first, differences_mv, step=1e-9):
    """Top plates sampled every step, each D0 instant holding its own difference; elsewhere far off."""
    table = {"time": [], "xadc.topp": [], "xadc.topn": []}
    instants = [first + (16 * number + 12.5) * PERIOD for number in range(len(differences_mv))]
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


def test_ramp_covers_the_span_in_eighths():
    inputs = model_bench.ramp_inputs(1.0)
    lsb = 1.0 / 512
    assert inputs[0] == pytest.approx(-1.0 + 2 * lsb)
    assert inputs[-1] == pytest.approx(1.0 - 2 * lsb)
    assert inputs[1] - inputs[0] == pytest.approx(lsb / 8)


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
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "fast"],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "not run by the sign-off command" in result.stderr
