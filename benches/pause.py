"""Pause bench: the first decision after CLK stood still, against the running trip point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure, trip  # noqa: E402
from vigil.trip import PERIOD, Evaluation  # noqa: E402

SPAN = 30e-3
WINDOW = 2e-3
RESOLUTION = 30e-6
RUNNING = 16
PAUSE = 20e-9
LIMIT = 40


def schedules(cycles=RUNNING):
    """Running cycles, the last read, then the pause and the read decision."""
    low = trip.running(cycles) + [Evaluation(low=PERIOD / 2 + PAUSE, read=True)]
    high = trip.running(cycles - 1, read_last=False) + [Evaluation(high=PERIOD / 2 + PAUSE, read=True),
                                                       Evaluation(read=True)]
    return {"low": trip.Schedule(low), "high": trip.Schedule(high)}


def main():
    vdd, vddd, folder = bench.corner()
    # signoff sim ... --at max_step_ps=50 runs on another maximum step
    trials = trip.Trials(vdd, vddd, folder, trip.max_step(os.environ.get("SIGNOFF_MAX_STEP_PS"), trip.MAX_STEP))
    # signoff sim ... --at running=8 runs fewer cycles before the pause
    cycles = trip.count(os.environ.get("SIGNOFF_RUNNING"), RUNNING, 2)
    try:
        figures = measure_shifts(trials, cycles)
    finally:
        trials.write(Path(folder) / "trials.txt")
    for name, value in figures.items():
        print(measure.format_figure(name, value))


def measure_shifts(trials, cycles):
    # wide search on two cycles, which also fits the latch law
    search = trip.Bracket("search", -SPAN, SPAN)
    short = trip.Schedule(trip.running(2))
    guess = trip.close(search, trials.first("search", short), RESOLUTION, refit=True)
    latch = trip.fit_latch(search)

    # every pause run also reads the running decision just before its pause
    running = trip.Bracket("running", guess - WINDOW, guess + WINDOW)
    paused = {level: trip.Bracket(level, guess - WINDOW, guess + WINDOW) for level in ("low", "high")}
    plan = schedules(cycles)

    def trial(level, target):
        def decide(vin):
            before, after = trials(level, plan[level], vin)
            if target is running:
                paused[level].add(vin, *after)
                return before
            running.add(vin, *before)
            return after
        return decide

    # the running trip point first, from runs of both pauses in turn
    for count in range(LIMIT):
        proposal = trip.propose(running, RESOLUTION, latch, guess)
        if proposal is None:
            break
        vin, expected = proposal
        running.add(vin, *trial(("low", "high")[count % 2], running)(vin), expected)
    reference = running.trip(RESOLUTION)

    latch = trip.refit_offset(latch, running)
    shifts = {level: trip.close(bracket, trial(level, bracket), RESOLUTION, latch, reference) - reference
              for level, bracket in paused.items()}
    worst, _ = trip.largest(shifts)
    return {
        "pause_shift_mv": worst * 1e3,
        "pause_low_shift_mv": shifts["low"] * 1e3,
        "pause_high_shift_mv": shifts["high"] * 1e3,
        "running_trip_mv": reference * 1e3,
        "trials": len(trials.record),
        "retried_runs": trials.retried(),
    }


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, bench.SimulationError) as error:
        print(f"pause bench: {error}", file=sys.stderr)
        sys.exit(1)
