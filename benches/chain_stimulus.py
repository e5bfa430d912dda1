"""Writes benches/chain_stimulus.spice, the chain bench's input after calibration."""

import sys
from pathlib import Path

PERIOD = 5e-9
EDGE = 50e-12
VCM = 0.3
RAMP_STEP = 0.1e-3
RAMP_SPAN = 0.8e-3
SMALL = 1.17e-3
FILE = Path(__file__).resolve().parent / "chain_stimulus.spice"


def cycles():
    """Differential input (V) of each cycle after calibration, and what each cycle checks."""
    steps = round(RAMP_SPAN / RAMP_STEP)
    ramp = [round(index * RAMP_STEP, 9) for index in range(-steps, steps + 1)]
    table = [(-RAMP_SPAN, "lead")] * 2
    table += [(value, "up") for value in ramp]
    table += [(value, "down") for value in ramp[::-1]]
    table += [(value, "fixed") for value in [SMALL, -SMALL] * 8]

    # the SAR's first decision sees up to full scale (pins at 0.6 and 0.0 V),
    # and its second a small input of either sign
    for large, kind in [(0.3, "half_scale"), (0.6, "full_scale")]:
        for sign in (1, -1, 1, -1):
            table += [(sign * large, kind), (-sign * SMALL, f"{kind}_recovery")]
            table += [(sign * large, kind), (sign * SMALL, f"{kind}_recovery_same")]
    return table


def render():
    """The include file: a table of the cycles, then both sources.

    Time 0 of the sources is one period before the first stimulus edge, and
    the deck moves them there with td. Each cycle's input changes half a
    period before its rising clock edge, at a falling edge.
    """
    table = cycles()
    lines = ["* VIGIL-COMP chain stimulus, written by benches/chain_stimulus.py",
             "* cycle kind differential_input_V"]
    lines += [f"* {index} {kind} {value:.9g}" for index, (value, kind) in enumerate(table)]
    for name, node, sign in (("vsrcp", "srcp", 1), ("vsrcn", "srcn", -1)):
        points = [f"+ 0 {VCM:.9g}"]
        level = VCM
        for index, (value, _) in enumerate(table):
            change = (index + 0.5) * PERIOD
            new = VCM + sign * value / 2
            points.append(f"+ {change:.6e} {level:.9g} {change + EDGE:.6e} {new:.9g}")
            level = new
        lines += [f"{name} {node} 0 pwl(", *points, "+ ) td={stimulus_delay}"]
    lines.append(f".param stimulus_cycles={len(table)}")
    return "\n".join(lines) + "\n"


def read(path=FILE):
    """Cycles listed in a stimulus file, which must match this generator."""
    text = Path(path).read_text()
    if text != render():
        raise ValueError(f"{path} is not what benches/chain_stimulus.py writes; run it again")
    return cycles()


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else FILE
    target.write_text(render())
