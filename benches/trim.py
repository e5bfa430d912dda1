"""Trim bench: input null of the front end at each of the 255 signed codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure  # noqa: E402

VCM = 0.3


def deck(vdd, vddd, codes):
    sweep = []
    for code in codes:
        levels = bench.code_levels(code, vddd)
        sweep += [f"alter vtrim_s dc={levels[0]}"]
        sweep += [f"alter v{bit} dc={level}" for bit, level in zip(bench.CODE_BITS, levels[1:])]
        sweep += ["op", "let null = v(srcd)", f"echo null {code} $&null"]
    body = "\n".join(sweep)
    return f"""VIGIL-COMP trim transfer, DC null at every code
{bench.includes(top=False)}

* The leaves are placed one by one so that the followers see the input
* (CAL low) while the DAC stays in its search state (CAL high, no half unit).
{bench.leaves(vdd, vddd, cal_shift=False, cal_dac=True, vcm=VCM)}
vclk clk 0 0
{bench.flop_loads(vddd)}

* bench servo: the input that holds the preamp output at zero is the null;
* a loop gain near 4000 leaves 0.03 % of scale error and converges at the slow corner
eservo srcd 0 xcore.prep xcore.pren -1e3
bsrcp srcp 0 v={VCM}+v(srcd)/2
bsrcn srcn 0 v={VCM}-v(srcd)/2
rsrcp srcp inp 2k
rsrcn srcn inn 2k

.control
{body}
.endc
.end
"""


def main():
    vdd, vddd, folder = bench.corner()
    codes = list(range(-127, 128))
    output = bench.run(folder, "trim", deck(vdd, vddd, codes))
    rows = bench.values(output, "null")
    if [int(code) for code, _ in rows] != codes:
        raise bench.SimulationError(f"{len(rows)} nulls read for {len(codes)} codes")
    result = measure.trim_figures([code for code, _ in rows], [null for _, null in rows])
    print(measure.format_figure("range_mv", result["range_mv"]))
    print(measure.format_figure("step_max_mv", result["step_max_mv"]))
    print(measure.format_figure("slope_mv", result["slope_mv"]))
    print(measure.format_figure("nonmonotonic", result["nonmonotonic"]))


if __name__ == "__main__":
    main()
