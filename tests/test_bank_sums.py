import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HALF = ROOT / "circuits" / "cdac_half.spice"

# 0.47 fF is 0.2 of a 2.353 fF schematic unit
KNOWN = {
    "swap_levels/extra_a8": {"sum_diff_units": 0.2, "pair_8_units": 0.2, "pair_3_units": 0.0, "worst_pair_units": 0.2},
    "swap_levels/extra_b8": {"sum_diff_units": -0.2, "pair_8_units": -0.2, "pair_3_units": 0.0, "worst_pair_units": 0.2},
    "bank_sums/a8_larger_than_b3": {"sum_diff_units": 0.1, "pair_8_units": 0.2, "pair_3_units": -0.1, "worst_pair_units": 0.2},
    "bank_sums/b3_larger_than_a8": {"sum_diff_units": -0.1, "pair_8_units": 0.1, "pair_3_units": -0.2, "worst_pair_units": 0.2},
}
TOLERANCE = 0.01


def with_extra(netlist, case, folder):
    text = netlist.read_text()
    assert ".ends cdac_half" in text
    target = folder / "cdac_half.spice"
    target.write_text(text.replace(".ends cdac_half", (CASES / f"{case}.spice").read_text() + ".ends cdac_half"))
    return target


def run_bench(half, folder):
    config = folder / "bank_sums.toml"
    config.write_text(
        'include = "signoff/sar_adc.limits.toml"\n'
        f'name = "test_bank_sums_{folder.name}"\n'
        "[[cell]]\n"
        'name = "cdac_half"\n'
        f'schematic = "{half}"\n'
        "[[bench]]\n"
        'name = "bank_sums"\n'
        'deck = "benches/array/bank_sums.sp"\n'
    )
    result = subprocess.run(
        ["signoff", "sim", str(config), "bank_sums", "--corner", "tt", "--out", str(folder / "out")],
        cwd=ROOT, capture_output=True, text=True,
    )
    log = folder / "out" / "spec" / "bank_sums" / "tt" / "run.log"
    figures = {}
    if log.exists():
        for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M):
            figures[name] = float(value)
    return result.returncode, figures


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The extracted half as signoff extracts it from the drawn layout."""
    folder = tmp_path_factory.mktemp("extracted")
    subprocess.run(["signoff", "extract", "signoff/cdac_half.toml", "cdac_half"], cwd=ROOT, check=True,
                   capture_output=True)
    target = folder / "clean.spice"
    target.write_text((ROOT / "build" / "extracted" / "cdac_half.spice").read_text())
    return target


@pytest.fixture(scope="module")
def runs(tmp_path_factory, extracted):
    jobs = {"clean": (HALF, tmp_path_factory.mktemp("clean"))}
    for case in KNOWN:
        folder = tmp_path_factory.mktemp(case.replace("/", "_"))
        jobs[case] = (with_extra(HALF, case, folder), folder)
    for case in ["swap_levels/extra_a8", "swap_levels/extra_b8"]:
        folder = tmp_path_factory.mktemp("extracted_" + case.replace("/", "_"))
        jobs["extracted " + case] = (with_extra(extracted, case, folder), folder)
    folder = tmp_path_factory.mktemp("extracted_clean")
    jobs["extracted clean"] = (extracted, folder)
    # two simulations at a time unless SIM_WORKERS says otherwise
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIM_WORKERS", "2"))) as pool:
        futures = {case: pool.submit(run_bench, *job) for case, job in jobs.items()}
        return {case: future.result() for case, future in futures.items()}


def test_clean_schematic_is_balanced(runs):
    code, figures = runs["clean"]
    assert code == 0
    assert figures["sum_a_ff"] == pytest.approx(602.3, rel=0.01)
    assert figures["sum_b_ff"] == pytest.approx(602.3, rel=0.01)
    assert figures["c_a0_ff"] == pytest.approx(2.353, rel=0.01)
    assert figures["c_b8_ff"] == pytest.approx(128 * 2.353, rel=0.01)
    assert figures["sum_diff_abs_units"] < 1e-6
    assert figures["worst_pair_units"] < 1e-6


@pytest.mark.parametrize("case", list(KNOWN))
def test_known_extra_capacitor(runs, case):
    code, figures = runs[case]
    assert code == 0
    for name, value in KNOWN[case].items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), name
    assert figures["sum_diff_abs_units"] == pytest.approx(abs(KNOWN[case]["sum_diff_units"]), abs=TOLERANCE)


def test_extra_capacitor_on_the_extracted_half(runs):
    clean = runs["extracted clean"][1]
    for case, sign in [("extracted swap_levels/extra_a8", 1), ("extracted swap_levels/extra_b8", -1)]:
        code, figures = runs[case]
        assert code == 0
        expected = sign * 0.47 / clean["unit_ff"]
        assert figures["sum_diff_units"] - clean["sum_diff_units"] == pytest.approx(expected, abs=TOLERANCE)
        assert figures["pair_8_units"] - clean["pair_8_units"] == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("case", ["swap_levels/garbled", "swap_levels/truncated"])
def test_garbled_netlist_fails(tmp_path, case):
    half = with_extra(HALF, case, tmp_path) if case.endswith("garbled") else CASES / f"{case}.spice"
    code, figures = run_bench(half, tmp_path)
    assert code != 0
    assert "sum_diff_abs_units" not in figures


def test_missing_netlist_fails(tmp_path):
    code, figures = run_bench(tmp_path / "absent.spice", tmp_path)
    assert code != 0
    assert "sum_diff_abs_units" not in figures
