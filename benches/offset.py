"""Offset bench: trip point at code 0 by bisection on transient decisions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure, trip  # noqa: E402

VCM = 0.3
PERIOD = 5e-9
CYCLES = 2
SPAN = 30e-3
STEPS = 11
RETRY_STEP = 0.2e-9


def deck(vdd, vddd, vin, code=0, header=None, search=False, operating=False, max_step=0.5e-9, cycles=CYCLES):
    """One short transient at a fixed input; the last of `cycles` evaluations is the decision.

    The first evaluation starts from the operating point's latch state, so
    at least the second, which follows a decision at the same input, is read.
    It is read after the falling edge, where the SR stage holds it, because
    the drawn core takes up to 1.9 ns to decide at the slow corner.

    With search set the comparator is in its calibration state (inputs on VCM,
    DAC without its half unit), as the controller sees it. Otherwise the
    followers see the input and the DAC stays in its search state, so the
    figure is the untrimmed trip point. With operating set the DAC adds its
    half unit, as after calibration.
    """
    models = (f"{header}\n.include {os.environ['SIGNOFF_NETLIST']}" if header
              else bench.includes(top=False))
    if cycles < 2:
        raise ValueError(f"the decision read must follow one at the same input, not {cycles} cycles")
    stop = cycles * PERIOD
    return f"""VIGIL-COMP trip point at one input
{models}

{bench.leaves(vdd, vddd, cal_shift=search, cal_dac=not operating, code=code, vcm=VCM)}

* inputs through 2 kohm
vsrcp srcp 0 {VCM + vin / 2:.12g}
vsrcn srcn 0 {VCM - vin / 2:.12g}
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer, flop loads on the falling edge
vck ck 0 pulse(0 {vddd} {PERIOD / 2} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xckbuf clk ck vddd 0 sg13g2_buf_4
{bench.flop_loads(vddd)}

.control
tran 50p {stop + PERIOD / 2} 0 {max_step:.3g}
meas tran decision find v(outp) at={stop + 0.25 * PERIOD}
echo latched $&decision
.endc
.end
"""


def decider(vdd, vddd, folder, name, **options):
    """A function vin -> 0/1 that runs one transient a call.

    A run that stops with a timestep too small is run once more on a finer
    maximum step. At ff, 1.08 V and 85 C one mismatch sample stopped this way
    while the equalizer closed on a slow decision.
    """
    def decide(vin):
        try:
            output = bench.run(folder, name, deck(vdd, vddd, vin, **options))
        except bench.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            output = bench.run(folder, name, deck(vdd, vddd, vin, max_step=RETRY_STEP, **options))
        rows = bench.values(output, "latched")
        if len(rows) != 1 or len(rows[0]) != 1:
            raise bench.SimulationError(f"{name}: no decision read")
        return int(rows[0][0] > vdd / 2)
    return decide


def cycle_count(text):
    """Cycles of each transient, from `signoff sim ... --at cycles=16`."""
    return trip.count(text, CYCLES, 2)


def main():
    vdd, vddd, folder = bench.corner()
    cycles = cycle_count(os.environ.get("SIGNOFF_CYCLES"))
    found = measure.bisect(decider(vdd, vddd, folder, "offset", cycles=cycles), -SPAN, SPAN, STEPS)
    print(measure.format_figure("offset_mv", found * 1e3))
    print(measure.format_figure("offset_abs_mv", abs(found) * 1e3))


if __name__ == "__main__":
    main()
