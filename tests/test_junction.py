"""Tests for the amended copy of the extracted core and for the gain check."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import gain_check  # noqa: E402
import junction  # noqa: E402

CASES = ROOT / "tests" / "cases" / "junction"


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


# amended netlist

def test_booked_terminals_take_the_strip_their_finger_draws():
    text, changes = junction.amend((CASES / "tied.spice").read_text())
    lines = lines_of(text)
    assert "as=1.7p ps=10.68u" in lines["X14"]
    assert "ad=0.95p pd=5.38u" in lines["X14"]
    assert "as=0.95p ps=5.38u" in lines["X61"]
    assert "as=0.95p ps=5.38u" in lines["X130"]
    assert "as=1.7p ps=10.68u" in lines["X171"]
    assert len(changes) == 5


def test_lumped_drain_is_amended_as_well_as_a_lumped_source():
    text, _ = junction.amend((CASES / "tied.spice").read_text())
    assert "ad=1.7p pd=10.68u as=0.95p ps=5.38u" in lines_of(text)["X200"]


def test_supply_dummies_and_untied_devices_are_left_alone():
    source = (CASES / "tied.spice").read_text()
    text, _ = junction.amend(source)
    before, after = lines_of(source), lines_of(text)
    for name in ("X18", "X20", "X5", "X8", "X107"):
        assert after[name] == before[name]


def test_a_tied_width_with_no_untied_reference_fails():
    source = (CASES / "tied.spice").read_text().replace("w=5u l=0.5u pre_layout=0\nX61",
                                                          "w=6u l=0.5u pre_layout=0\nX61")
    with pytest.raises(junction.JunctionError, match="no untied"):
        junction.amend(source)


def test_a_netlist_with_nothing_booked_fails():
    text, _ = junction.amend((CASES / "tied.spice").read_text())
    with pytest.raises(junction.JunctionError, match="no finger"):
        junction.amend(text)


def test_a_garbled_area_fails():
    source = (CASES / "tied.spice").read_text().replace("as=38.0736p", "as=38.07x6p", 1)
    with pytest.raises(junction.JunctionError):
        junction.amend(source)


def test_missing_input_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "junction.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


# gain check

def write_run(folder, ratios):
    for corner, (decision, settled) in ratios.items():
        path = folder / "spec" / "gain" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(
            f"decision_gain = {decision}\nsettled_gain = {settled}\n"
            f"decision_gain_ratio = {decision / settled:.6g}\ngain_trip_point_mv = 0.25\n")


def test_ratios_are_read_and_judged(tmp_path):
    write_run(tmp_path, {"tt": (5.6, 6.5), "slow": (6.87, 8.26), "fast": (4.5, 5.0)})
    found = gain_check.corner_figures(tmp_path, gain_check.CORNERS)
    assert found["slow"]["decision_gain_ratio"] == pytest.approx(0.8317, abs=1e-4)
    assert gain_check.misses(found, 0.8) == []
    assert gain_check.misses(found, 0.85) == ["slow"]
    assert gain_check.misses(found, 0.87) == ["slow", "tt"]
    assert gain_check.main(["gain_check.py", str(tmp_path), "0.8"]) == 0
    assert gain_check.main(["gain_check.py", str(tmp_path), "0.85"]) == 1


def test_the_lowest_corner_is_named_first_in_either_order(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    write_run(first, {"tt": (3.0, 6.0), "slow": (4.0, 6.0)})
    write_run(second, {"tt": (4.0, 6.0), "slow": (3.0, 6.0)})
    assert gain_check.misses(gain_check.corner_figures(first, ["tt", "slow"]), 0.8) == ["tt", "slow"]
    assert gain_check.misses(gain_check.corner_figures(second, ["tt", "slow"]), 0.8) == ["slow", "tt"]


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, {"tt": (5.4, 6.5), "slow": (6.87, 8.26)})
    with pytest.raises(gain_check.GainCheckError, match="missing"):
        gain_check.corner_figures(tmp_path, gain_check.CORNERS)


def test_a_garbled_or_inconsistent_log_fails(tmp_path):
    write_run(tmp_path, {"tt": (5.4, 6.5)})
    log = tmp_path / "spec" / "gain" / "tt" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("settled_gain = 6.5", "settled_gain = 6,5"))
    with pytest.raises(gain_check.GainCheckError, match="unreadable"):
        gain_check.corner_figures(tmp_path, ["tt"])
    log.write_text(text.replace("settled_gain = 6.5", "settled_gain = 13.0"))
    with pytest.raises(gain_check.GainCheckError, match="does not match"):
        gain_check.corner_figures(tmp_path, ["tt"])
    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith("decision_gain_ratio")))
    with pytest.raises(gain_check.GainCheckError, match="not printed"):
        gain_check.corner_figures(tmp_path, ["tt"])
