"""Trim bench: input null of the front end at each of the 255 signed codes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure  # noqa: E402

VCM = 0.3


def deck(vdd, vddd):
    magnitude = "(abs(v(code)) + 0.25)"
    bits = "\n".join(
        f"b{bit} {bit} 0 v={vddd}*(floor({magnitude}/{1 << (6 - index)}) - 2*floor({magnitude}/{2 << (6 - index)}))"
        for index, bit in enumerate(bench.CODE_BITS))
    return f"""VIGIL-COMP trim transfer, DC null at every code
{bench.includes(top=False)}

* The leaves are placed one by one so that the followers see the input
* (CAL low) while the DAC stays in its search state (CAL high, no half unit).
{bench.leaves(vdd, vddd, cal_shift=False, cal_dac=True, vcm=VCM, code_sources=False)}
vclk clk 0 0
{bench.flop_loads(vddd)}

* The signed code is swept as a voltage and decoded into the DAC's inputs, so
* each point of the sweep starts from the solution of the code before it.
vcode code 0 0
btrim_s trim_s 0 v={vddd}*(v(code) > 0.5)
{bits}

* bench servo: the input that holds the preamp output at zero is the null;
* a loop gain near 4000 leaves 0.03 % of scale error
eservo srcd 0 xcore.prep xcore.pren -1e3
bsrcp srcp 0 v={VCM}+v(srcd)/2
bsrcn srcn 0 v={VCM}-v(srcd)/2
rsrcp srcp inp 2k
rsrcn srcn inn 2k

.control
dc vcode -127 127 1
set wr_singlescale
wrdata trim.txt v(srcd)
.endc
.end
"""


def main():
    vdd, vddd, folder = bench.corner()
    bench.run(folder, "trim", deck(vdd, vddd))
    sweep = measure.read_table(folder / "trim.txt", ["null"])
    codes = sweep["time"]
    if not np.allclose(codes, np.arange(-127, 128), atol=1e-6):
        raise bench.SimulationError(f"{codes.size} sweep points, not the 255 codes")
    result = measure.trim_figures(np.round(codes).astype(int), sweep["null"])
    print(measure.format_figure("range_mv", result["range_mv"]))
    print(measure.format_figure("step_max_mv", result["step_max_mv"]))
    print(measure.format_figure("slope_mv", result["slope_mv"]))
    print(measure.format_figure("nonmonotonic", result["nonmonotonic"]))


if __name__ == "__main__":
    main()
