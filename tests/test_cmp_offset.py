import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comparator" / "cmp_offset.sp"
COMPARATOR = ROOT / "circuits" / "comparator.spice"
STUCK = ROOT / "tests" / "cases" / "cmp_stuck_comparator.spice"
FEED = "RINP sourcep inp 100k"
SHIFT = 4.0
TOLERANCE = 0.5


def header():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.2 vref=1.0 vicm=0.6",
        f".include {cells}",
    ]) + "\n"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi")))


def run_offset(folder, circuit, shift_mv=None):
    """Run the offset deck in plain ngspice at tt; returns (exit code, printed offsets as text)."""
    title, body = DECK.read_text().split("\n", 1)
    if shift_mv is not None:
        assert FEED in body, "the offset deck no longer feeds INP through the line the test replaces"
        body = body.replace(FEED, f"RINP sourcep shifted 100k\nVSHIFT inp shifted {shift_mv}m")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(f"{title}\n{header()}{circuit}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2"))
    printed = dict(re.findall(r"(?m)^(vos_\w+_mv) = (\S+)", result.stdout))
    return result.returncode, printed


def numbers(printed):
    assert set(printed) == {"vos_fast_mv", "vos_slow_mv"}, printed
    return {name: float(value) for name, value in printed.items()}


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    code, printed = run_offset(tmp_path_factory.mktemp("baseline"), COMPARATOR.read_text())
    assert code == 0
    return numbers(printed)


@pytest.mark.parametrize("shift", [SHIFT, -SHIFT])
def test_series_source_moves_the_flip_point(baseline, tmp_path, shift):
    # a source in series with INP adds to INP-INN, so the source differential at the flip moves the other way
    code, printed = run_offset(tmp_path, COMPARATOR.read_text(), shift_mv=shift)
    assert code == 0
    for name, value in numbers(printed).items():
        assert value - baseline[name] == pytest.approx(-shift, abs=TOLERANCE), name


def test_stuck_comparator_prints_no_number(tmp_path):
    _, printed = run_offset(tmp_path, STUCK.read_text())
    assert printed == {"vos_fast_mv": "out_of_range", "vos_slow_mv": "out_of_range"}


def test_missing_comparator_fails(tmp_path):
    code, printed = run_offset(tmp_path, "")
    assert code != 0
    assert printed == {}
