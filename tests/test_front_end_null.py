"""The front-end null bench: its retry on a failed operating point."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from vigil import bench  # noqa: E402
import front_end_null  # noqa: E402

FAILED_OP = "Error: The operating point could not be simulated successfully.\n"


def run_folder(tmp_path):
    source = tmp_path / "run" / "spec" / "offset" / "slow_sample_1"
    source.mkdir(parents=True)
    (source / "header.spice").write_text(".param vdd=1.08\n.param vddd=1.08\n.option seed=1\n")
    (source / "cells.spice").write_text("* cells\n")
    return tmp_path / "run"


def fake_run(outcomes, decks):
    """bench.run that writes the log and answers with the next outcome."""
    def run(folder, name, text, allow_errors=False):
        decks.append(text)
        log, failed = outcomes.pop(0)
        (Path(folder) / f"{name}.log").write_text(log)
        if failed:
            raise bench.SimulationError(f"{name}: Error")
        return log
    return run


def test_decks_differ_only_in_the_start():
    skipped = front_end_null.deck("h", "c", 1.2, 1.2, skip_direct=True)
    default = front_end_null.deck("h", "c", 1.2, 1.2, skip_direct=False)
    assert ".option noopiter" in skipped and "optran 0 1 1 0 1u 0" in skipped
    assert "noopiter" not in default and "optran" not in default
    assert "eservo srcd 0 xcore.prep xcore.pren -1e3" in default


def test_failed_operating_point_is_retried_with_default_steps(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench, "run", fake_run([(FAILED_OP, True), ("null -0.00123\n", False)], decks))
    sample, value = front_end_null.null((run_folder(tmp_path), "slow", 139, tmp_path / "work"))
    assert (sample, value) == (139, pytest.approx(-1.23e-3))
    assert "noopiter" in decks[0] and "noopiter" not in decks[1]
    # the sample's own seed, not the source's
    assert ".option seed=139" in (tmp_path / "work" / "slow" / "139" / "header.spice").read_text()


def test_other_errors_and_a_second_failure_raise(tmp_path, monkeypatch):
    run = run_folder(tmp_path)
    monkeypatch.setattr(bench, "run", fake_run([("Error: unknown subckt\n", True)], []))
    with pytest.raises(bench.SimulationError):
        front_end_null.null((run, "slow", 2, tmp_path / "work"))
    monkeypatch.setattr(bench, "run", fake_run([(FAILED_OP, True), (FAILED_OP, True)], []))
    with pytest.raises(bench.SimulationError):
        front_end_null.null((run, "slow", 3, tmp_path / "work"))


def test_a_run_without_a_null_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run", fake_run([("nothing here\n", False)], []))
    with pytest.raises(bench.SimulationError, match="no null read"):
        front_end_null.null((run_folder(tmp_path), "slow", 4, tmp_path / "work"))
