"""Chain bench: power-up, calibration by vigil_cal under d_cosim, then ramps and fixed inputs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vigil import measure  # noqa: E402

PERIOD = 5e-9
EDGE = 50e-12
VCM = 0.3
SUPPLY_RAMP = 100e-9
CLOCK_START = 12.0e-6
RELEASE_CYCLES = 2
CAL_BUDGET = 162
SETTLE_TOLERANCE = 1e-3
SETTLE_MARGIN = 1e-6
BIAS_NODES = ["xdut.ib_dac", "xdut.ib_pre", "xdut.ib_aux", "xdut.ib_shift"]
CODE_BITS = ["trim_m6", "trim_m5", "trim_m4", "trim_m3", "trim_m2", "trim_m1", "trim_m0"]


def stimulus():
    """Differential input (V) of each cycle after calibration, and what each cycle checks."""
    ramp = np.round(np.arange(-16, 17) * 0.05e-3, 9)
    cycles = [(-0.8e-3, "lead")] * 2
    cycles += [(value, "up") for value in ramp]
    cycles += [(value, "down") for value in ramp[::-1]]
    cycles += [(value, "fixed") for value in [1.17e-3, -1.17e-3] * 8]

    # recovery from a full-scale step, as the SAR's first decision leaves it
    for large, small in [(0.3, -1.17e-3), (-0.3, 1.17e-3)] * 2:
        cycles += [(large, "large"), (small, "recovery")]
    return cycles


def pwl(points):
    return " ".join(f"{time:.6e} {value:.9g}" for time, value in points)


def deck(vdd, vddd, start, cycles):
    """The ngspice deck; start is the time of the first stimulus cycle's rising edge."""
    release = CLOCK_START + RELEASE_CYCLES * PERIOD + PERIOD / 4
    positive, negative = [(0, VCM)], [(0, VCM)]
    for index, (value, _) in enumerate(cycles):
        change = start + (index - 0.5) * PERIOD
        for points, sign in ((positive, 1), (negative, -1)):
            points += [(change, points[-1][1]), (change + EDGE, VCM + sign * value / 2)]
    stop = start + (len(cycles) + 0.6) * PERIOD
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""VIGIL-COMP chain: power-up, calibration and decisions
.include {header}
.include {netlist}
.include {ROOT}/cells/vigil_comp.spice
.include {ROOT}/cells/vigil_cal_cosim.spice

* supplies ramp up with CLK still and reset held
vdda vdda 0 pwl(0 0 {SUPPLY_RAMP} {vdd})
vddd vddd 0 pwl(0 0 {SUPPLY_RAMP} {vddd})
iref vdda iref 10u
vcm vcm 0 {VCM}
vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vddd})

* clock through a kit buffer, still until the bias has settled
vck ck 0 pulse(0 {vddd} {CLOCK_START:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xckbuf clk ck vddd 0 sg13g2_buf_4

* inputs through 2 kohm, changing at the falling edge
vsrcp srcp 0 pwl({pwl(positive)})
vsrcn srcn 0 pwl({pwl(negative)})
rsrcp srcp inp 2k
rsrcn srcn inn 2k

xdut inp inn vcm clk outp outn cal trim_s {" ".join(CODE_BITS)} iref vdda 0 vigil_comp

* kit flops load both outputs, clocked on the falling edge
xckinv ckn clk vddd 0 sg13g2_inv_1
xflopp dec decn ckn outp vddd vddd 0 sg13g2_dfrbp_1
xflopn spare sparen ckn outn vddd vddd 0 sg13g2_dfrbp_1

xcal clk rst_n dec cal trim_s {" ".join(CODE_BITS)} done vigil_cal_cosim vddd={vddd}

* The run is long, so it takes a looser relative tolerance than the blocks' benches.
.options reltol=3e-4
.save v(clk) v(dec) v(rst_n) v(done) v(cal) v(srcp) v(srcn) i(vdda) v(trim_s) {" ".join(f"v({bit})" for bit in CODE_BITS)} {" ".join(f"v({node})" for node in BIAS_NODES)}
.control
tran 100p {stop:.6e} 0 1n
set wr_singlescale
wrdata chain.txt v(clk) v(dec) v(rst_n) v(done) v(cal) v(srcp) v(srcn) i(vdda) v(trim_s) {" ".join(f"v({bit})" for bit in CODE_BITS)} {" ".join(f"v({node})" for node in BIAS_NODES)}
.endc
.end
"""


def figures(wave, vdd, start, cycles):
    time = wave["time"]
    release = measure.rising_edges(time, wave["rst_n"], vdd / 2)[0]
    # the bias must have held still for a margin before the clock starts
    settled = max(measure.settle_time(time, wave[node], CLOCK_START, SETTLE_TOLERANCE)
                  for node in BIAS_NODES)
    if settled > CLOCK_START - SETTLE_MARGIN:
        raise measure.MeasureError(f"bias still settling at {settled:g} s, too close to the clock start")

    count = measure.cal_cycles(time, wave["clk"], wave["rst_n"], wave["done"], vdd)
    done_at = release + count * PERIOD
    if done_at > start - 2 * PERIOD:
        raise measure.MeasureError("calibration ran into the stimulus")

    # cycle k is evaluated at its rising edge; its flop output is read before edge k+1
    edges = measure.rising_edges(time, wave["clk"], vdd / 2)
    edges = edges[edges > start - PERIOD / 4][: len(cycles) + 1]
    if edges.size != len(cycles) + 1:
        raise measure.MeasureError(f"{edges.size} clock edges for {len(cycles)} stimulus cycles")
    applied = measure.sample_at(time, wave["srcp"] - wave["srcn"], edges[:-1] - 0.1e-9)
    expected = np.array([value for value, _ in cycles])
    if not np.allclose(applied, expected, atol=1e-6):
        raise measure.MeasureError("applied input does not follow the stimulus")
    decided = (measure.sample_at(time, wave["dec"], edges[1:] - 20e-12) > vdd / 2).astype(int)

    kinds = np.array([kind for _, kind in cycles])
    checked = np.isin(kinds, ["fixed", "large", "recovery"])
    wrong = measure.wrong_decisions(expected[checked], decided[checked])
    up, down = kinds == "up", kinds == "down"
    residual, trip_up, trip_down = measure.residual_offset(
        expected[up], decided[up], expected[down], decided[down])

    window = (edges[0], edges[-1])
    power = measure.supply_power(time, wave["ivdda"], np.full_like(time, vdd), *window)

    end = time[-1] - PERIOD / 2
    sign = int(measure.sample_at(time, wave["trim_s"], [end])[0] > vdd / 2)
    magnitude = sum(int(measure.sample_at(time, wave[bit], [end])[0] > vdd / 2) << (6 - index)
                    for index, bit in enumerate(CODE_BITS))
    recovery = measure.wrong_decisions(expected[kinds == "recovery"], decided[kinds == "recovery"])
    return [
        ("wrong_decisions", wrong),
        ("recovery_wrong", recovery),
        ("residual_offset_mv", residual * 1e3),
        ("trip_up_mv", trip_up * 1e3),
        ("trip_down_mv", trip_down * 1e3),
        ("cal_cycles", count),
        ("power_mw", power * 1e3),
        ("bias_settle_us", settled * 1e6),
        ("reset_release_us", release * 1e6),
        ("trim_sign", sign),
        ("trim_code", magnitude if sign else -magnitude),
    ]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    cycles = stimulus()
    start = CLOCK_START + (RELEASE_CYCLES + CAL_BUDGET) * PERIOD
    (folder / "chain.sp").write_text(deck(vdd, vddd, start, cycles))
    result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "chain.log").write_text(result.stdout + result.stderr)
    failed = [line for line in result.stdout.splitlines()
              if line.lstrip().startswith(("Error", "ERROR", "Fatal")) or "aborted" in line
              or "Timestep too small" in line]
    if result.returncode != 0 or failed:
        sys.exit(f"ngspice failed ({failed[:1]}), see {folder / 'chain.log'}")

    columns = ["clk", "dec", "rst_n", "done", "cal", "srcp", "srcn", "ivdda", "trim_s",
               *CODE_BITS, *BIAS_NODES]
    wave = measure.read_table(folder / "chain.txt", columns)
    for name, value in figures(wave, vdd, start, cycles):
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
