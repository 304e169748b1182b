import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hadpix.measure.span import LEVELS, WINDOW_MAX_HOT, WINDOW_MIN, current, decibels, main, plan, range_figures

ROOT = Path(__file__).resolve().parents[1]
PASS = "on_events=1 off_events=1 wrong_events=0 partial_requests=0 request_low_v=0.05"
NO_EVENT = "on_events=0 off_events=0 wrong_events=0 partial_requests=0"


def levels_file(folder: Path, lines: dict[str, str], order=LEVELS) -> Path:
    """One line per level, a pass unless lines gives another."""
    path = folder / "levels.txt"
    path.write_text("".join(f"{name} {lines.get(name, PASS)}\n" for name in order))
    return path


def band(low: str, high: str) -> dict[str, str]:
    """Every level outside low to high without an event."""
    inside = LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]
    return {name: NO_EVENT for name in LEVELS if name not in inside}


def operating_range_min() -> float:
    limits = tomllib.loads((ROOT / "signoff" / "pixel.limits.toml").read_text())
    return next(row["min"] for row in limits["spec"] if row["name"] == "operating_range")


# LEVELS AND WINDOWS

def test_levels_are_half_decades():
    assert len(LEVELS) == 15
    for index, name in enumerate(LEVELS):
        assert current(name) == pytest.approx(1e-12 * 10 ** (index / 2), rel=1e-3)


def test_windows_scale_down_to_the_floor():
    windows = dict(plan(27))
    assert windows["1p"] == pytest.approx(20e-3)
    assert windows["10p"] == pytest.approx(2e-3)
    assert windows["10u"] == WINDOW_MIN
    assert list(windows.values()) == sorted(windows.values(), reverse=True)


@pytest.mark.parametrize("temp", [85, 125])
def test_hot_windows_stay_within_2_ms(temp):
    windows = dict(plan(temp))
    assert max(windows.values()) == WINDOW_MAX_HOT == 2e-3
    assert windows["1n"] == WINDOW_MIN


def test_cold_windows_are_the_room_windows():
    assert plan(-40) == plan(27)


# BAND ARITHMETIC

def test_band_in_the_middle(tmp_path):
    figures = range_figures(levels_file(tmp_path, band("10p", "1u")))
    assert figures == {"range_db": 100.0, "range_low_pa": pytest.approx(10), "range_high_na": pytest.approx(1000)}


def test_failing_level_splits_the_range(tmp_path):
    # 1p to 100p is 40 dB, 1n to 10u 80 dB
    figures = range_figures(levels_file(tmp_path, {"316p": "on_events=1 off_events=2 wrong_events=1 partial_requests=0"}))
    assert figures["range_db"] == 80.0
    assert figures["range_low_pa"] == pytest.approx(1000)
    assert figures["range_high_na"] == pytest.approx(10000)


@pytest.mark.parametrize("passing, low_pa, db", [(("3.16p", "10p", "3.16n", "10n"), 3.16, 10.006),
                                                 (("1p", "3.16p", "31.6p", "100p"), 1, 9.994)])
def test_equal_bands_give_the_lower(tmp_path, passing, low_pa, db):
    # 1p to 3.16p reads 9.994 dB and 31.6p to 100p 10.006 dB, yet both are one half decade
    lines = {name: NO_EVENT for name in LEVELS if name not in passing}
    figures = range_figures(levels_file(tmp_path, lines))
    assert figures["range_low_pa"] == pytest.approx(low_pa)
    assert figures["range_db"] == db


@pytest.mark.parametrize("lines", [{}, {"1u": "on_events=1 off_events=1 wrong_events=0 partial_requests=1"}])
def test_levels_in_either_order(tmp_path, lines):
    forward = range_figures(levels_file(tmp_path, lines))
    backward = range_figures(levels_file(tmp_path, lines, order=LEVELS[::-1]))
    assert forward == backward


@pytest.mark.parametrize("low, high, expected", [(1e-12, 1e-7, 100.0), (3.16e-12, 1e-5, 130.006), (10e-9, 31.6e-9, 9.994)])
def test_decibels_in_either_order(low, high, expected):
    assert decibels(low, high) == decibels(high, low) == expected


@pytest.mark.parametrize("low, high, met", [("1p", "100n", True), ("10p", "1u", True), ("3.16p", "316n", True),
                                            ("3.16p", "100n", False), ("10p", "316n", False)])
def test_stretch_limit(tmp_path, low, high, met):
    # 100 dB falls exactly on a level pair, so it must not read 99.99999
    figures = range_figures(levels_file(tmp_path, band(low, high)))
    assert (figures["range_db"] >= operating_range_min()) == met


def test_single_level_is_zero_wide(tmp_path):
    figures = range_figures(levels_file(tmp_path, band("1n", "1n")))
    assert figures["range_db"] == 0.0
    assert figures["range_low_pa"] == pytest.approx(1000)
    assert figures["range_high_na"] == pytest.approx(1)


def test_no_passing_level_is_a_zero_range(tmp_path, capsys):
    path = levels_file(tmp_path, {name: NO_EVENT for name in LEVELS})
    assert main(["figures", "--file", str(path)]) == 0
    captured = capsys.readouterr()
    assert captured.out == "range_db = 0\n"
    assert "no level" in captured.err


def test_measured_ss_hot(cases, capsys):
    assert main(["figures", "--file", str(cases / "range_levels_ss_hot.txt")]) == 0
    assert capsys.readouterr().out == "range_db = 120\nrange_low_pa = 10\nrange_high_na = 10000\n"


# FILES THAT MUST FAIL

def test_missing_level_fails(tmp_path, capsys):
    path = levels_file(tmp_path, {}, order=[name for name in LEVELS if name != "31.6n"])
    assert main(["figures", "--file", str(path)]) == 1
    assert "no result for level 31.6n" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, capsys):
    path = levels_file(tmp_path, {"3.16p": "failed ngspice, see iph_3.16p/ngspice.log"})
    assert main(["figures", "--file", str(path)]) == 1
    assert "level 3.16p failed" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("10n on_events=1 off_events=1 wrong_events=0", "no partial_requests"),
    ("10n on_events=1 off_events=one wrong_events=0 partial_requests=0", "not a figure"),
    ("10n on_events=1.0 off_events=1 wrong_events=0 partial_requests=0", "not a count"),
    ("10n on_events=1 off_events=1 wrong_events=0 partial_requests=0 on_events=1", "given twice"),
    ("10n on_events = 1 off_events = 1 wrong_events = 0 partial_requests = 0", "not a figure"),
    ("10nA on_events=1 off_events=1 wrong_events=0 partial_requests=0", "not one of the levels"),
    ("", "blank"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    path = levels_file(tmp_path, {})
    path.write_text(path.read_text().replace(f"10n {PASS}", line))
    assert main(["figures", "--file", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_level_given_twice_fails(tmp_path, capsys):
    path = levels_file(tmp_path, {}, order=LEVELS + ("1n",))
    assert main(["figures", "--file", str(path)]) == 1
    assert "level 1n is given twice" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_empty_input_fails(tmp_path, capsys, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    assert main(["figures", "--file", str(path)]) == 1
    assert "empty" in capsys.readouterr().err


def test_bad_command_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["figures"]) == 1
    assert main(["plan", "hot"]) == 1
    assert main(["plan", "nan"]) == 1
    assert main(["figures", "--file", str(tmp_path / "levels.txt")]) == 1
    assert main(["span"]) == 1


# BENCH SCRIPT, with a stand-in for ngspice that writes a one-ON one-OFF waveform

def fake_ngspice(folder: Path, cases: Path, failing: str = "none", silent: str = "none") -> dict[str, str]:
    """failing exits 1, silent exits 0 without a waveform."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n"
                      f"grep -q '^.param iph={failing} ' deck.sp && exit 1\n"
                      f"grep -q '^.param iph={silent} ' deck.sp && exit 0\n"
                      f"cp {cases / 'events_one_on_one_off.txt'} steps.txt\n")
    script.chmod(0o755)
    run = folder / "run"
    run.mkdir()
    return {"PATH": f"{script.parent}{os.pathsep}{os.environ['PATH']}", "SIGNOFF_DIR": str(run),
            "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "pixel.spice"}


def test_bench_script_runs_every_level(tmp_path, cases):
    env = fake_ngspice(tmp_path, cases)
    result = subprocess.run(["sh", "benches/range.sh"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "range_db = 140\nrange_low_pa = 1\nrange_high_na = 10000\n"
    deck = (tmp_path / "run" / "iph_3.16p" / "deck.sp").read_text()
    assert ".param iph=3.16p window=0.006329\n" in deck
    assert (tmp_path / "run" / "iph_3.16p" / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"


def test_bench_script_fails_with_a_simulation(tmp_path, cases):
    env = fake_ngspice(tmp_path, cases, failing="31.6n", silent="1p")
    result = subprocess.run(["sh", "benches/range.sh"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "level 31.6n failed: ngspice" in result.stderr
    assert "level 1p failed: events.py" in result.stderr
    assert "simulation of level 1p, 31.6n failed" in result.stderr
    assert result.stdout == ""


def test_launcher_reads_signoff_dir(tmp_path):
    levels_file(tmp_path, band("1p", "3.16u"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "span.py"), "figures"],
                            cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith(f"range_db = {20 * math.log10(3.16e6):.6g}\n")
