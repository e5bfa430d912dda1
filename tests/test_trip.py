"""Tests for the trip search after a history of cycles, and the overload and pause benches' schedules."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
import overload  # noqa: E402
import pause  # noqa: E402
from vigil import bench, measure, trip  # noqa: E402
from vigil.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "trip"
VDD = 1.2
PERIOD = trip.PERIOD
EVERY_CYCLE = trip.Schedule([trip.Evaluation(read=True)] * 3)


@pytest.fixture
def run_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


# schedules

def test_two_running_cycles_match_the_offset_deck(run_files):
    schedule = trip.Schedule(trip.running(2))
    assert schedule.rises == pytest.approx([2.5e-9, 7.5e-9])
    assert schedule.falls == pytest.approx([5e-9, 10e-9])
    assert schedule.reads == pytest.approx([11.25e-9])
    assert schedule.stop == pytest.approx(12.5e-9)
    # the offset bench's own read and stop for the same cycles
    text = offset.deck(VDD, VDD, 0.0, header="* models", cycles=2)
    assert "at=1.125e-08" in text and "tran 50p 1.25e-08 " in text


def test_clock_corners_follow_the_edges():
    schedule = trip.Schedule(trip.running(2))
    assert np.array(schedule.clock(VDD)) == pytest.approx(np.array([
        (0, 0), (2.5e-9, 0), (2.55e-9, VDD), (5e-9, VDD), (5.05e-9, 0),
        (7.5e-9, 0), (7.55e-9, VDD), (10e-9, VDD), (10.05e-9, 0)]))


def test_pause_schedules_hold_the_clock_20ns_before_the_read():
    plan = pause.schedules()
    low, high = plan["low"], plan["high"]
    for schedule in (low, high):
        assert len(schedule.rises) == pause.RUNNING + 1
        assert len(schedule.reads) == 2
        assert schedule.inputs(1e-3) == [(0.0, 1e-3)]
    # low: the clock stays low 22.5 ns before the read cycle
    assert low.rises[-1] - low.falls[-2] == pytest.approx(PERIOD / 2 + 20e-9)
    assert low.falls[-2] - low.rises[-2] == pytest.approx(PERIOD / 2)
    # high: the sixteenth cycle stays high 22.5 ns, then a normal low phase
    assert high.falls[-2] - high.rises[-2] == pytest.approx(PERIOD / 2 + 20e-9)
    assert high.rises[-1] - high.falls[-2] == pytest.approx(PERIOD / 2)
    # the running read is the sixteenth decision in both
    for schedule in (low, high):
        assert schedule.read_rises[0] == pytest.approx(schedule.rises[pause.RUNNING - 1])
        assert schedule.read_rises[1] == pytest.approx(schedule.rises[-1])


def test_overload_takes_the_cycle_before_the_read():
    reference, cases = overload.schedules()
    assert reference.inputs(0.1e-3) == [(0.0, 0.1e-3)]
    for name, schedule in cases.items():
        assert schedule.rises == pytest.approx(reference.rises)
        assert schedule.reads == pytest.approx(reference.reads)
        level = overload.OVERLOADS[name]
        before, after = schedule.falls[-3], schedule.falls[-2]
        assert np.array(schedule.inputs(0.1e-3)) == pytest.approx(np.array([
            (0.0, 0.1e-3), (before, 0.1e-3), (before + trip.EDGE, level),
            (after, level), (after + trip.EDGE, 0.1e-3)]))
    assert sorted(overload.OVERLOADS.values()) == [-0.6, -0.3, 0.3, 0.6]


def test_schedule_without_a_read_fails():
    with pytest.raises(MeasureError):
        trip.Schedule(trip.running(3, read_last=False))


def test_deck_puts_the_device_under_test_first_as_the_offset_bench(run_files):
    text = trip.deck(VDD, VDD, trip.Schedule(trip.running(2)), 1e-3, "run")
    theirs = offset.deck(VDD, VDD, 1e-3)
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert instances == [line for line in theirs.splitlines() if line.startswith("x")]
    assert instances[0].startswith("xcore ")
    assert "vsrcp srcp 0 pwl(0 0.3005)" in text and "vsrcn srcn 0 pwl(0 0.2995)" in text


# reading a run

def wave(name):
    return trip.read_wave(CASES / name)


def test_reads_give_each_decision_and_latch_delay():
    reads = trip.read_run(wave("three_cycles.txt"), EVERY_CYCLE, VDD)
    assert [decision for decision, _ in reads] == [1, 0, 1]
    assert [delay for _, delay in reads] == pytest.approx([0.40e-9, 0.55e-9, 0.62e-9], abs=2e-12)


def test_an_undecided_output_fails():
    with pytest.raises(MeasureError):
        trip.read_run(wave("three_cycles_undecided.txt"), EVERY_CYCLE, VDD)


def test_a_run_without_the_latch_nodes_fails(tmp_path):
    with pytest.raises(MeasureError):
        wave("three_cycles_no_latch.txt")
    table = measure.read_table(CASES / "three_cycles_no_latch.txt", ["clk", "outp", "outn"])
    with pytest.raises(MeasureError):
        trip.read_run(table, EVERY_CYCLE, VDD)
    with pytest.raises(MeasureError):
        trip.read_wave(tmp_path / "missing.txt")


def test_latch_delay_is_none_when_unresolved():
    time = np.array([0.0, 1e-9, 2e-9])
    assert trip.latch_delay(time, [1.2, 1.2, 1.2], [1.2, 1.0, 0.9], VDD, 0.0, 2e-9) is None
    assert trip.latch_delay(time, [1.2, 1.2, 1.2], [1.2, 1.2, 0.0], VDD, 0.0, 2e-9) == pytest.approx(1.5e-9)


# brackets

def test_bracket_keeps_the_nearest_trials():
    bracket = trip.Bracket("case", -1.0, 1.0)
    for vin, decision in [(0.5, 1), (-0.5, 0), (0.1, 1), (-0.2, 0)]:
        bracket.add(vin, decision)
    assert bracket.span() == (-0.2, 0.1)
    assert bracket.closed(0.31) and not bracket.closed(0.29)
    assert bracket.trip(0.31) == pytest.approx(-0.05)
    with pytest.raises(MeasureError):
        bracket.trip(0.2)


@pytest.mark.parametrize("vin, decision", [(-0.3, 1), (0.2, 0)])
def test_bracket_refuses_a_decision_against_the_others(vin, decision):
    bracket = trip.Bracket("case", -1.0, 1.0)
    bracket.add(-0.2, 0)
    bracket.add(0.1, 1)
    with pytest.raises(MeasureError):
        bracket.add(vin, decision)


@pytest.mark.parametrize("vin, decision", [(-1.0, 1), (1.0, 0)])
def test_bracket_fails_at_its_window_ends(vin, decision):
    with pytest.raises(MeasureError):
        trip.Bracket("case", -1.0, 1.0).add(vin, decision)


@pytest.mark.parametrize("vin, decision", [(1.5, 1), (0.0, 2), (0.0, None)])
def test_bracket_refuses_a_trial_outside_or_a_garbled_decision(vin, decision):
    with pytest.raises(MeasureError):
        trip.Bracket("case", -1.0, 1.0).add(vin, decision)


# search

def latch_decider(trip_point, tau=47e-12, offset=95e-12, saturation=3e-3):
    """Decisions and delays of a latch that follows the log law near its trip point."""
    calls = []

    def decide(vin):
        calls.append(vin)
        distance = abs(vin - trip_point)
        return int(vin > trip_point), offset - tau * math.log(distance / (1 + distance / saturation))
    return decide, calls


@pytest.mark.parametrize("trip_point", [-12.3456e-3, 0.057e-3, 3.2e-3, 29.9e-3])
def test_wide_search_finds_the_trip_point_and_fits_the_latch(trip_point):
    decide, calls = latch_decider(trip_point)
    bracket = trip.Bracket("search", -30e-3, 30e-3)
    found = trip.close(bracket, decide, 10e-6, refit=True)
    assert abs(found - trip_point) <= 5e-6
    assert len(calls) <= 16
    latch = trip.fit_latch(bracket)
    assert latch.tau == pytest.approx(47e-12, rel=0.2)


@pytest.mark.parametrize("shift, trials", [(0.0, 2), (20e-6, 2), (-150e-6, 4), (0.7e-3, 6), (-1.5e-3, 7)])
def test_narrow_search_about_a_guess_is_short(shift, trials):
    decide, calls = latch_decider(0.1e-3 + shift, offset=105e-12)
    latch = trip.Latch(47e-12, 95e-12)
    bracket = trip.Bracket("case", 0.1e-3 - 2e-3, 0.1e-3 + 2e-3)
    found = trip.close(bracket, decide, 30e-6, latch, guess=0.1e-3)
    assert abs(found - 0.1e-3 - shift) <= 15e-6
    assert len(calls) <= trials


@pytest.mark.parametrize("trip_point", [-0.77e-3, 0.31e-3])
def test_halving_alone_finds_the_trip_point(trip_point):
    calls = []

    def decide(vin):
        calls.append(vin)
        return int(vin > trip_point), None
    found = trip.close(trip.Bracket("case", -2e-3, 2e-3), decide, 30e-6)
    assert abs(found - trip_point) <= 15e-6
    assert len(calls) <= 9


@pytest.mark.parametrize("trip_point", [-2.5e-3, 2.5e-3])
@pytest.mark.parametrize("latch", [None, trip.Latch(47e-12, 95e-12)])
def test_a_trip_point_outside_the_window_fails(trip_point, latch):
    decide, _ = latch_decider(trip_point)
    with pytest.raises(MeasureError):
        trip.close(trip.Bracket("case", -2e-3, 2e-3), decide, 30e-6, latch, guess=0.0)


def test_a_wrong_latch_law_only_costs_trials():
    decide, calls = latch_decider(0.4e-3, tau=20e-12, offset=300e-12)
    found = trip.close(trip.Bracket("case", -2e-3, 2e-3), decide, 30e-6, trip.Latch(80e-12, 50e-12), guess=0.0)
    assert abs(found - 0.4e-3) <= 15e-6


def test_a_search_that_does_not_close_fails():
    decide, _ = latch_decider(0.4e-3)
    with pytest.raises(MeasureError):
        trip.close(trip.Bracket("case", -2e-3, 2e-3), decide, 30e-6, limit=3)


def test_unresolved_latch_puts_the_estimate_on_its_trial():
    below, above = trip.Point(-1e-5, 0, None), trip.Point(2e-5, 1, 500e-12)
    assert trip.interpolate(below, above, 50e-12) == pytest.approx(-1e-5)
    below = trip.Point(-1e-5, 0, 500e-12)
    assert trip.interpolate(below, above, 50e-12) == pytest.approx(0.5e-5)


# the figure

@pytest.mark.parametrize("shifts, worst, name", [
    ({"low": -0.2, "high": 0.1}, 0.2, "low"),
    ({"high": 0.1, "low": -0.2}, 0.2, "low"),
    ({"low": 0.05, "high": -0.3}, 0.3, "high"),
    ({"high": -0.3, "low": 0.05}, 0.3, "high"),
    ({"p300": 0.29, "m300": -0.32, "p600": -0.04, "m600": 0.06}, 0.32, "m300"),
])
def test_largest_shift_in_either_sign_and_order(shifts, worst, name):
    assert trip.largest(shifts) == (pytest.approx(worst), name)


@pytest.mark.parametrize("shifts", [{}, {"low": float("nan")}, {"low": "0.1"}, {"low": None}])
def test_largest_shift_of_nothing_or_garbage_fails(shifts):
    with pytest.raises(MeasureError):
        trip.largest(shifts)


# offset bench cycles

@pytest.mark.parametrize("text, cycles", [(None, 2), ("16.0", 16), ("2", 2)])
def test_offset_cycle_count(text, cycles):
    assert offset.cycle_count(text) == cycles


@pytest.mark.parametrize("text", ["1", "2.5", "many", ""])
def test_offset_cycle_count_refuses_garbage(text):
    with pytest.raises(ValueError):
        offset.cycle_count(text)


def test_offset_deck_reads_its_last_cycle(run_files):
    text = offset.deck(VDD, VDD, 0.0, header="* models", cycles=16)
    assert "tran 50p 8.25e-08 " in text and "at=8.125e-08" in text
    with pytest.raises(ValueError):
        offset.deck(VDD, VDD, 0.0, header="* models", cycles=1)


# retries

def test_a_stopped_run_is_retried_once_on_a_finer_step(monkeypatch, tmp_path, run_files):
    decks = []

    def run(folder, name, text, allow_errors=False):
        decks.append(text)
        if len(decks) == 1:
            raise bench.SimulationError(f"{name}: Timestep too small; see {name}.log")
        (Path(folder) / f"{name}.txt").write_text((CASES / "three_cycles.txt").read_text())
        return ""
    monkeypatch.setattr(trip.bench, "run", run)
    reads, step = trip.run(VDD, VDD, tmp_path, "case", EVERY_CYCLE, 0.0)
    assert [decision for decision, _ in reads] == [1, 0, 1]
    assert step == pytest.approx(0.2e-9)
    assert " 0 5e-10\n" in decks[0] and " 0 2e-10\n" in decks[1]


def test_trials_run_on_their_own_step_and_count_retries_against_it(monkeypatch, tmp_path, run_files):
    decks = []

    def run(folder, name, text, allow_errors=False):
        decks.append(text)
        if len(decks) == 2:
            raise bench.SimulationError(f"{name}: Timestep too small; see {name}.log")
        (Path(folder) / f"{name}.txt").write_text((CASES / "three_cycles.txt").read_text())
        return ""
    monkeypatch.setattr(trip.bench, "run", run)
    trials = trip.Trials(VDD, VDD, tmp_path, 50e-12)
    trials("case", EVERY_CYCLE, 0.0)
    trials("case", EVERY_CYCLE, 0.0)
    assert " 0 5e-11\n" in decks[0] and " 0 5e-11\n" in decks[1] and " 0 2e-11\n" in decks[2]
    assert [step for *_, step in trials.record] == pytest.approx([50e-12, 20e-12])
    assert trials.retried() == 1


def test_max_step_reads_ps_and_refuses_what_is_not_a_step():
    assert trip.max_step(None, 50e-12) == 50e-12
    assert trip.max_step("25", 50e-12) == pytest.approx(25e-12)
    assert trip.max_step("100.0", 50e-12) == pytest.approx(100e-12)
    for text in ("0", "-25", "nan", "inf", "fast"):
        with pytest.raises(ValueError):
            trip.max_step(text, 50e-12)


@pytest.mark.parametrize("module, default, told", [(overload, overload.STEP, "25"), (pause, trip.MAX_STEP, "50")])
def test_each_trip_bench_runs_on_its_own_step_unless_told(monkeypatch, tmp_path, module, default, told):
    seen = {}

    class Trials:
        def __init__(self, vdd, vddd, folder, step=trip.MAX_STEP):
            seen["step"] = step
            raise bench.SimulationError("stop here")
    monkeypatch.setattr(module.bench, "corner", lambda: (VDD, VDD, str(tmp_path)))
    monkeypatch.setattr(module.trip, "Trials", Trials)
    monkeypatch.delenv("SIGNOFF_MAX_STEP_PS", raising=False)
    with pytest.raises(bench.SimulationError):
        module.main()
    assert seen["step"] == default
    monkeypatch.setenv("SIGNOFF_MAX_STEP_PS", told)
    with pytest.raises(bench.SimulationError):
        module.main()
    assert seen["step"] == pytest.approx(float(told) * 1e-12)


def test_the_overload_step_is_finer_than_the_common_one():
    assert overload.STEP < trip.MAX_STEP


@pytest.mark.parametrize("error", ["Timestep too small", "Error: unknown subckt"])
def test_a_run_that_stops_again_or_otherwise_fails(monkeypatch, tmp_path, run_files, error):
    def run(folder, name, text, allow_errors=False):
        raise bench.SimulationError(f"{name}: {error}; see {name}.log")
    monkeypatch.setattr(trip.bench, "run", run)
    with pytest.raises(bench.SimulationError):
        trip.run(VDD, VDD, tmp_path, "case", EVERY_CYCLE, 0.0)


def test_pause_schedules_take_the_running_cycles():
    plan = pause.schedules(8)
    assert len(plan["low"].rises) == 9 and len(plan["high"].rises) == 9
    assert plan["low"].read_rises[0] == pytest.approx(plan["low"].rises[7])
