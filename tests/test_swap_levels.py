import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "swap_levels"
HALF = ROOT / "circuits" / "cdac_half.spice"

# 0.47 fF is 0.2 of a 2.35 fF unit
KNOWN = {
    "extra_a8": (0.2, 0.4),
    "extra_b8": (-0.2, -0.4),
    "extra_a0": (0.2, 0.2),
    "extra_b0": (-0.2, -0.2),
}
TOLERANCE = 0.03


def with_extra(case, folder):
    text = HALF.read_text()
    extra = (CASES / f"{case}.spice").read_text()
    assert ".ends cdac_half" in text
    target = folder / "cdac_half.spice"
    target.write_text(text.replace(".ends cdac_half", extra + ".ends cdac_half"))
    return target


def run_bench(half, folder):
    config = folder / "swap_levels.toml"
    config.write_text(
        'include = "signoff/sar_adc.limits.toml"\n'
        f'name = "test_swap_levels_{folder.name}"\n'
        "[[cell]]\n"
        'name = "cdac_half"\n'
        f'schematic = "{half}"\n'
        "[[cell]]\n"
        'name = "cdac_driver"\n'
        'schematic = "circuits/cdac_driver.spice"\n'
        "[[bench]]\n"
        'name = "swap_levels"\n'
        'deck = "benches/array/swap_levels.sp"\n'
    )
    result = subprocess.run(
        ["signoff", "sim", str(config), "swap_levels", "--corner", "tt",
         "--out", str(folder / "out")],
        cwd=ROOT, capture_output=True, text=True,
    )
    # the summary line on stdout is cut short, so the figures come from the run's log
    log = folder / "out" / "spec" / "swap_levels" / "tt" / "run.log"
    figures = {}
    if log.exists():
        for name, value in re.findall(r"^(\w+) += ([-+0-9.eE]+)$", log.read_text(), re.M):
            figures[name] = float(value)
    return result.returncode, figures


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {}
    for case in ["clean", *KNOWN]:
        folder = tmp_path_factory.mktemp(case)
        half = HALF if case == "clean" else with_extra(case, folder)
        jobs[case] = (half, folder)
    # two simulations at a time unless SIM_WORKERS says otherwise
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIM_WORKERS", "2"))) as pool:
        futures = {case: pool.submit(run_bench, *job) for case, job in jobs.items()}
        return {case: future.result() for case, future in futures.items()}


def test_clean_half_is_balanced(runs):
    code, figures = runs["clean"]
    assert code == 0
    assert abs(figures["sum_diff_units"]) < 0.01
    assert figures["msb_delta_lsb"] < 0.02
    for group in range(9):
        assert abs(figures[f"pair_{group}_units"]) < 0.005
    assert figures["sum_a_ff"] == pytest.approx(602, rel=0.05)
    assert figures["sum_b_ff"] == pytest.approx(602, rel=0.05)


@pytest.mark.parametrize("case", list(KNOWN))
def test_known_extra_capacitor(runs, case):
    code, figures = runs[case]
    sum_diff, msb = KNOWN[case]
    assert code == 0
    assert figures["sum_diff_units"] == pytest.approx(sum_diff, abs=TOLERANCE)
    assert figures["msb_delta_signed_lsb"] == pytest.approx(msb, abs=TOLERANCE)
    assert figures["msb_delta_lsb"] == pytest.approx(abs(msb), abs=TOLERANCE)
    group = int(case[-1])
    for other in range(9):
        assert figures[f"pair_{other}_units"] == pytest.approx(sum_diff if other == group else 0, abs=TOLERANCE)


def test_bank_sums_follow_the_extra_capacitor(runs):
    clean = runs["clean"][1]
    for case, bank, other in [("extra_a8", "sum_a_ff", "sum_b_ff"),
                              ("extra_b8", "sum_b_ff", "sum_a_ff")]:
        figures = runs[case][1]
        assert figures[bank] - clean[bank] == pytest.approx(0.47, abs=0.05)
        assert figures[other] - clean[other] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("case", ["garbled", "truncated"])
def test_garbled_netlist_fails(tmp_path, case):
    half = with_extra(case, tmp_path) if case == "garbled" else CASES / f"{case}.spice"
    code, figures = run_bench(half, tmp_path)
    assert code != 0
    assert "msb_delta_lsb" not in figures


def test_missing_netlist_fails(tmp_path):
    code, figures = run_bench(tmp_path / "absent.spice", tmp_path)
    assert code != 0
    assert "msb_delta_lsb" not in figures
