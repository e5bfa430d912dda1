"""Overload bench: trip point in the cycle right after a large input, against the running trip point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure, trip  # noqa: E402
from vigil.trip import Evaluation  # noqa: E402

SPAN = 30e-3
WINDOW = 2e-3
RESOLUTION = 30e-6
RUNNING = 3
# maximum time step: the front end recovers from a full-scale input within the
# low phase, and trip.MAX_STEP (0.5 ns) stepped over part of that recovery;
# halving 50 ps moved no figure by more than 17 uV at tt, slow or fast
STEP = 50e-12
OVERLOADS = {"p300": 0.3, "m300": -0.3, "p600": 0.6, "m600": -0.6}


def schedules():
    """The reference and each overload case run the same cycles; an overload takes the one before the read."""
    reference = trip.Schedule(trip.running(RUNNING + 2))
    cases = {name: trip.Schedule(trip.running(RUNNING, read_last=False) + [Evaluation(vin=level), Evaluation(read=True)])
             for name, level in OVERLOADS.items()}
    return reference, cases


def main():
    vdd, vddd, folder = bench.corner()
    # signoff sim ... --at max_step_ps=25 runs on another maximum step
    trials = trip.Trials(vdd, vddd, folder, trip.max_step(os.environ.get("SIGNOFF_MAX_STEP_PS"), STEP))
    try:
        figures = measure_shifts(trials)
    finally:
        trials.write(Path(folder) / "trials.txt")
    for name, value in figures.items():
        print(measure.format_figure(name, value))


def measure_shifts(trials):
    reference, cases = schedules()

    # wide search on two cycles, which also fits the latch law
    search = trip.Bracket("search", -SPAN, SPAN)
    short = trip.Schedule(trip.running(2))
    guess = trip.close(search, trials.first("search", short), RESOLUTION, refit=True)
    latch = trip.fit_latch(search)

    running = trip.Bracket("running", guess - WINDOW, guess + WINDOW)
    level = trip.close(running, trials.first("running", reference), RESOLUTION, latch, guess)
    latch = trip.refit_offset(latch, running)

    shifts = {}
    for name, schedule in cases.items():
        bracket = trip.Bracket(name, level - WINDOW, level + WINDOW)
        shifts[name] = trip.close(bracket, trials.first(name, schedule), RESOLUTION, latch, level) - level

    worst, _ = trip.largest(shifts)
    figures = {"overload_shift_mv": worst * 1e3}
    figures.update({f"overload_shift_{name}_mv": shift * 1e3 for name, shift in shifts.items()})
    figures.update(running_trip_mv=level * 1e3, trials=len(trials.record), retried_runs=trials.retried())
    return figures


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, bench.SimulationError) as error:
        print(f"overload bench: {error}", file=sys.stderr)
        sys.exit(1)
