import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "controller"))

import controller_drive  # noqa: E402

CASES = ROOT / "tests" / "cases"
GENERATED = {
    "switches/track_stress_drive.inc": ["--codes", "0", "1023", "0", "0"],
    "switches/track_drive.inc": ["--codes", "0"],
    "switches/vcm_startup_drive.inc": ["--codes", "0", "0"],
    "converter/reset_midconversion_drive.inc": ["--codes", "51", "51", "972", "972", "--reset", "0:8.25:3", "--reset",
                                      "2:14.25:3", "--fast", "1"],
    "converter/vref_first_drive.inc": ["--codes", "0"],
    "switches/sampling_kick_drive.inc": ["--codes", "0"],
    "switches/sampled_distortion_drive.inc": ["--codes"] + "962 179 675 542 291 887 37 1012 61 844 348 481 732 136 986 11 962 179".split(),
}
ROW = re.compile(r"^code (\d+) cycle (\d+) pa (\w+) pb (\w+) na (\w+) nb (\w+)$")


@pytest.fixture(scope="module")
def controller(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("patterns")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"),
                    str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "tests" / "rtl" / "tb_patterns.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "timeout" not in result.stdout
    return result.stdout.splitlines()


def test_every_cycle_follows_the_controller(controller):
    rows = [ROW.match(line) for line in controller]
    rows = [row for row in rows if row]
    assert len(rows) == 12 * 16
    for row in rows:
        code, cycle = int(row.group(1)), int(row.group(2))
        words = tuple(int(row.group(k), 16) for k in range(3, 7))
        assert controller_drive.pattern(code, cycle) == words, (code, cycle)


def test_reset_holds_the_start_pattern(controller):
    line = next(line for line in controller if line.startswith("reset "))
    words = tuple(int(word, 16) for word in line.split()[2::2])
    assert controller_drive.reset_pattern() == words == (0x000, 0x1FF, 0x000, 0x1FF)


def test_far_edge_pattern_differs_from_the_near_one():
    assert controller_drive.pattern(51, 15) != controller_drive.pattern(51, 14)
    assert controller_drive.pattern(0, 15) == controller_drive.pattern(0, 14)


def test_code_out_of_range_fails():
    with pytest.raises(controller_drive.DriveError):
        controller_drive.pattern(1024, 4)


@pytest.mark.parametrize("name", sorted(GENERATED))
def test_committed_drive_is_the_generated_one(name, tmp_path):
    target = tmp_path / Path(name).name
    subprocess.run([sys.executable, str(ROOT / "benches" / "controller" / "controller_drive.py"), str(target), *GENERATED[name]],
                   check=True)
    assert target.read_text() == (ROOT / "benches" / name).read_text()


def test_every_edge_names_the_timing_include():
    text = controller_drive.include([51, 972], "test")
    times = re.findall(r"\{t_park[^}]*\}", text)
    assert times
    for time in times:
        assert re.fullmatch(r"\{t_park \+ (\(1 \* edge_next_park \+ )?[\w (*+)-]+ \* period( \+ 0\.1n)?\}", time), time


def times_in_order(text, timing):
    """Numeric times of every PWL, from the include's edges, for period 1 and t_park 0."""
    values = {name: value for name, value in timing.items()}
    for source in re.findall(r"(?ms)^V\w+ \w+ 0 PWL\((.*?)\)$", text):
        points = re.findall(r"\{t_park \+ ([^}]*?) \* period( \+ 0\.1n)?\}", source)
        numbers = [eval(expression, {}, values) + (0.001 if late else 0.0) for expression, late in points]
        assert numbers == sorted(numbers) and len(set(numbers)) == len(numbers), source[:80]
        yield numbers


def test_reset_mid_conversion_parks_after_the_release():
    timing = controller_drive.read_timing()
    text = controller_drive.include([51, 972], "test", resets={0: (8.25, 3)}, fast=1)
    assert any(list(times_in_order(text, timing)))
    # release at cycle 11.25, last rising edge 11, park at the third edge after it
    park = 11 + timing["edges_release_to_park"]
    rst_top = re.search(r"(?ms)^VRST_TOP_IN .*?\)$", text).group(0)
    assert "(1 * edges_release_to_park + 11 + edge_rst_top_rise)" in rst_top
    assert park == 14
    sample = re.search(r"(?ms)^VSAMPLE_IN .*?\)$", text).group(0)
    assert "{t_park + 8.25 * period}" not in sample
    assert "{t_park + 8.25 * period} {vdd} {t_park + 8.25 * period + 0.1n} 0" in re.search(
        r"(?ms)^VFAST_IN .*?\)$", text).group(0)
    # bank A of the n half had risen with D9 = 0 and falls back to the start pattern in reset
    assert "{t_park + 8.25 * period} {vdd} {t_park + 8.25 * period + 0.1n} 0" in re.search(
        r"(?ms)^VNA8_IN .*?\)$", text).group(0)


def test_conversions_without_reset_keep_time_order():
    timing = controller_drive.read_timing()
    assert any(list(times_in_order(controller_drive.include([0, 1023, 51, 972], "test"), timing)))


@pytest.mark.parametrize("reset", [(8.0, 3), (8.5, 3), (17.25, 3), (8.25, 0)])
def test_reset_on_an_edge_or_outside_fails(reset):
    with pytest.raises(controller_drive.DriveError):
        controller_drive.include([51, 972], "test", resets={0: reset})


def test_garbled_timing_fails():
    with pytest.raises(controller_drive.DriveError):
        controller_drive.read_timing(CASES / "controller_timing_garbled.inc")


def test_missing_timing_fails(tmp_path):
    with pytest.raises(controller_drive.DriveError):
        controller_drive.read_timing(tmp_path / "absent.inc")


def test_timing_without_an_edge_fails(tmp_path):
    short = tmp_path / "short.inc"
    short.write_text(controller_drive.TIMING.read_text().replace(".param edge_check_step=13\n", ""))
    with pytest.raises(controller_drive.DriveError):
        controller_drive.read_timing(short)


def test_sampled_distortion_codes_are_those_of_its_samples():
    # 0.98 V differential sine of 7/16 of the conversion rate, sampled 2.5 cycles after each park at 4 cycles
    period = 62.5e-9
    codes = []
    for conversion in range(18):
        when = (4 + 16 * conversion + 2.5) * period
        vd = 0.98 * math.sin(2 * math.pi * (7 / 16e-6) * when)
        codes.append(min(1023, max(0, math.floor(vd * 512 + 512))))
    assert GENERATED["switches/sampled_distortion_drive.inc"][1:] == [str(code) for code in codes]
    deck = (ROOT / "benches" / "switches" / "sampled_distortion.sp").read_text()
    assert "SIN({vicm} 0.49 {frequency} 0 0 0)" in deck and ".param period=62.5n t_park={4 * period}" in deck


def test_reset_deck_takes_the_cycles_of_its_drive():
    arguments = GENERATED["converter/reset_midconversion_drive.inc"]
    resets = [arguments[k + 1].split(":") for k, word in enumerate(arguments) if word == "--reset"]
    deck = (ROOT / "benches" / "converter" / "reset_midconversion.sp").read_text()
    values = dict(re.findall(r"\b(reset_first|reset_second|reset_cycles)=([0-9.]+)", deck))
    assert [float(cycle) for _, cycle, _ in resets] == [float(values["reset_first"]), float(values["reset_second"])]
    assert {float(length) for _, _, length in resets} == {float(values["reset_cycles"])}
