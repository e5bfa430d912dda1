"""Decision bench: trip point by bisection, then +/-0.6 mV about it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vigil import bench, measure  # noqa: E402

DECK = ROOT / "benches" / "decision.sp"
PERIOD = 5e-9
SETTLE = 14e-9
OVERDRIVE = 0.6e-3
SPAN = 60e-3
STEPS = 12
COLUMNS = ["clk", "outp", "outn", "inp", "inn"]


def deck(trip, search=False):
    """The committed deck at a trip point; without an overdrive, a still input and two evaluations."""
    lines = [*bench.run_includes(), (".param vtrip=0", f".param vtrip={trip:.12g}")]
    if search:
        # the step only needs to resolve the decision, not its timing
        lines += [(".param vod=0.6m", ".param vod=0"), (".param cycles=12", ".param cycles=2"),
                  (".param tmax=20p", ".param tmax=0.5n")]
    return bench.deck_from(DECK, lines)


def decider(vdd, folder):
    """A function vin -> 0/1: OUTP in the second evaluation at a still input."""
    def decide(vin):
        bench.run(folder, "search", deck(vin, search=True))
        wave = measure.read_table(folder / "decision.txt", COLUMNS)
        # read OUTP after the falling edge, where the SR stage holds it: at ss
        # devices with bcs rppd the drawn core takes 1.9 ns and a read 2 ns
        # after the rising edge caught the previous decision
        return int(measure.sample_at(wave["time"], wave["outp"], [2.58 * PERIOD])[0] > vdd / 2)
    return decide


def main():
    vdd, vddd, folder = bench.corner()
    trip = measure.bisect(decider(vddd, folder), -SPAN, SPAN, STEPS)

    bench.run(folder, "decision", deck(trip))
    wave = measure.read_table(folder / "decision.txt", COLUMNS)
    figures = measure.decision_figures(wave, trip, vddd, OVERDRIVE, PERIOD, SETTLE)
    for name, value in figures.items():
        print(measure.format_figure(name, value))
    print(measure.format_figure("trip_point_mv", trip * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, bench.SimulationError) as error:
        print(f"decision bench: {error}", file=sys.stderr)
        sys.exit(1)
