"""Trim bench: input null of the front end at each of the 255 signed codes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure  # noqa: E402

VCM = 0.3


def deck(vdd, vddd, codes, guess=None):
    """One operating point a code; guess, where given, seeds the servo's output.

    Every code's direct solution failed in the first cut and then converged
    by gmin stepping, so the sweep starts there (noopiter), which saves
    about a third of the time. Source stepping alone is faster still, but at
    slow one mismatch sample ran for more than ten minutes without an end.
    """
    sweep = []
    for code in codes:
        sweep += [bench.code_alters(code, vddd)]
        sweep += ["op", "let null = v(srcd)", f"echo null {code} $&null", "destroy all"]
    # No transient operating point: where every stepping method fails, a
    # code must fail at once and go to the retry below. At slow one code ran
    # for more than 30 minutes in ngspice's transient fallback.
    body = "\n".join([f"optran {0 if guess is None else 1} 1 1 0 1u 0", *sweep])
    if guess is None:
        start = ".option noopiter"
    else:
        start = f".nodeset v(srcd)={guess:.9g}"
    return f"""VIGIL-COMP trim transfer, DC null at every code
{bench.includes(top=False)}

* The leaves are placed one by one so that the followers see the input
* (CAL low) while the DAC stays in its search state (CAL high, no half unit).
{bench.leaves(vdd, vddd, cal_shift=False, cal_dac=True, vcm=VCM)}
vclk clk 0 0
{bench.flop_loads(vddd)}

* bench servo: the input that holds the preamp output at zero is the null;
* a loop gain near 4000 leaves 0.03 % of scale error
{bench.null_servo('xcore', VCM)}
{start}

.control
{body}
.endc
.end
"""


def nulls_read(output):
    """Null voltage of each code whose operating point converged."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "null":
            found[int(words[1])] = float(words[2])
    return found


def main():
    vdd, vddd, folder = bench.corner()
    codes = list(range(-127, 128))

    # An operating point with the servo now and then fails to converge from
    # scratch. Such a code is solved again alone, seeded with its neighbours' null.
    output = bench.run(folder, "trim", deck(vdd, vddd, codes), allow_errors=True)
    nulls = nulls_read(output)
    retried = [code for code in codes if code not in nulls]
    for code in retried:
        neighbours = [nulls[other] for other in (code - 1, code + 1) if other in nulls]
        if not neighbours:
            raise bench.SimulationError(f"trim: code {code} and both its neighbours did not converge")
        output = bench.run(folder, f"trim_{code}", deck(vdd, vddd, [code], np.mean(neighbours)))
        nulls.update(nulls_read(output))
    if sorted(nulls) != codes:
        raise bench.SimulationError(f"trim: {len(nulls)} nulls read for {len(codes)} codes")

    result = measure.trim_figures(codes, [nulls[code] for code in codes])
    print(measure.format_figure("range_mv", result["range_mv"]))
    print(measure.format_figure("step_max_mv", result["step_max_mv"]))
    print(measure.format_figure("slope_mv", result["slope_mv"]))
    print(measure.format_figure("nonmonotonic", result["nonmonotonic"]))
    print(measure.format_figure("retried_codes", len(retried)))


if __name__ == "__main__":
    main()
