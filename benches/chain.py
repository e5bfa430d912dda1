"""Chain bench: runs benches/chain.sp and reads its figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from vigil import bench, measure, rtl  # noqa: E402
import chain_stimulus  # noqa: E402

PERIOD = chain_stimulus.PERIOD
CLOCK_START = {True: 12.0e-6, False: 0.1e-6}
STIMULUS_CYCLE = 164
SETTLE_TOLERANCE = 1e-3
SETTLE_MARGIN = 1e-6
BIAS_NODES = ["ib_dac", "ib_pre", "ib_aux", "ib_shift"]
COLUMNS = ["clk", "clk_cal", "dec", "rst_n", "done", "cal", "srcp", "srcn", "ivdda", "ivddd", "trim_s",
           *bench.CODE_BITS, *BIAS_NODES, "dacp", "dacn"]

# ngspice falls back to a transient operating point without an error
FALLBACK = re.compile(r"transient op|source stepping failed", re.I)
# the committed deck's analysis line; its 5 ns maximum step bounds only the still period
TRAN = "tran 100p $&stop 0 5n"
RETRY_STEP = "1n"


def full_power_up(seed):
    """The first mismatch sample of a corner, or a run without mismatch, ramps the supplies from zero.

    signoff sets SIGNOFF_SEED to the sample number (from 1) plus 10000 times
    its own --seed, and leaves it empty for a run without mismatch.
    """
    if seed in (None, ""):
        return True
    return (int(seed) - 1) % 10000 == 0


def deck(powerup, max_step=None):
    """benches/chain.sp with this run's header, cells and start, and another maximum step if given."""
    replacements = [*bench.run_includes(), (".param powerup=1", f".param powerup={int(powerup)}")]
    if max_step is not None:
        replacements.append((TRAN, f"tran 100p $&stop 0 {max_step}"))
    return bench.deck_from(ROOT / "benches" / "chain.sp", replacements)


def simulate(folder, powerup):
    """ngspice's output of the chain and the number of runs repeated.

    A run that stops with a time step too small (ngspice's "cause
    unrecorded" beside the controller's events) runs once more with a 1 ns
    maximum step, and a second stop fails.
    """
    try:
        output = bench.run(folder, "chain", deck(powerup), allow_errors=True)
    except bench.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
    else:
        if "Timestep too small" not in output:
            return output, 0
    return bench.run(folder, "chain", deck(powerup, RETRY_STEP), allow_errors=True), 1


def bias_figures(wave, powerup, clock_start):
    """Bias settling time after a power-up, or the drift from the operating point."""
    time = wave["time"]
    if powerup:
        # the bias must have held still for a margin before the clock starts
        settled = max(measure.settle_time(time, wave[node], clock_start, SETTLE_TOLERANCE)
                      for node in BIAS_NODES)
        if settled > clock_start - SETTLE_MARGIN:
            raise measure.MeasureError(f"bias still settling at {settled:g} s, too close to the clock start")
        return [("bias_settle_us", settled * 1e6)]
    # Asserting reset kicks the faster bias lines for some 20 ns, so the
    # second half of the still period is held to the band, and its end to
    # the operating point.
    drift = 0.0
    for node in BIAS_NODES:
        held = measure.held_still(time, wave[node], clock_start / 2, clock_start)
        start, end = measure.sample_at(time, wave[node], [0.0, clock_start])
        drift = max(drift, held, abs(start - end) / abs(end))
    if drift > SETTLE_TOLERANCE:
        raise measure.MeasureError(f"bias moved {drift:.2e} of its value after the operating point")
    return [("bias_drift_ppm", drift * 1e6)]


def discarded_votes():
    """Decisions the controller throws away after each code change."""
    return rtl.localparam((ROOT / "rtl" / "vigil_cal.sv").read_text(), "DISCARD")


def figures(wave, vdd, vddd, powerup, cycles, discard):
    time = wave["time"]
    clock_start = CLOCK_START[powerup]
    start = clock_start + STIMULUS_CYCLE * PERIOD
    release = measure.rising_edges(time, wave["rst_n"], vddd / 2)[0]
    result = bias_figures(wave, powerup, clock_start)

    count = measure.cal_cycles(time, wave["clk"], wave["rst_n"], wave["done"], vddd)
    done_at = release + count * PERIOD
    if done_at > start - 2 * PERIOD:
        raise measure.MeasureError("calibration ran into the stimulus")

    unsettled, lsb, _, spread = measure.dac_unsettled(
        time, wave["clk"], wave["dacn"] - wave["dacp"], wave["rst_n"], wave["done"], wave["trim_s"],
        [wave[bit] for bit in bench.CODE_BITS], vddd, discard)

    # no gated edge may follow done, and the last one must be whole
    gate = measure.gated_clock(time, wave["clk"], wave["clk_cal"], wave["done"], vddd)
    if gate["edges_after_done"] or gate["last_pulse"] < 0.8 * gate["clock_high"] \
            or gate["peak_after"] > 0.1 * vddd:
        raise measure.MeasureError(f"the clock gate leaks after done: {gate}")

    # cycle k is evaluated at its rising edge; its flop output is read before edge k+1
    edges = measure.rising_edges(time, wave["clk"], vddd / 2)
    edges = edges[edges > start - PERIOD / 4][: len(cycles) + 1]
    if edges.size != len(cycles) + 1:
        raise measure.MeasureError(f"{edges.size} clock edges for {len(cycles)} stimulus cycles")
    applied = measure.sample_at(time, wave["srcp"] - wave["srcn"], edges[:-1] - 0.1e-9)
    expected = np.array([value for value, _ in cycles])
    if not np.allclose(applied, expected, atol=1e-6):
        raise measure.MeasureError("applied input does not follow the stimulus")
    decided = (measure.sample_at(time, wave["dec"], edges[1:] - 20e-12) > vddd / 2).astype(int)

    kinds = np.array([kind for _, kind in cycles])
    checked = ~np.isin(kinds, ["lead", "up", "down"])
    wrong = measure.wrong_decisions(expected[checked], decided[checked])
    up, down = kinds == "up", kinds == "down"
    residual, trip_up, trip_down = measure.residual_offset(
        expected[up], decided[up], expected[down], decided[down])

    # the macro's own supplies, after done
    window = (edges[0], edges[-1])
    analog = measure.supply_power(time, wave["ivdda"], np.full_like(time, vdd), *window)
    digital = measure.supply_power(time, wave["ivddd"], np.full_like(time, vddd), *window)

    end = time[-1] - PERIOD / 2
    sign = int(measure.sample_at(time, wave["trim_s"], [end])[0] > vddd / 2)
    magnitude = sum(int(measure.sample_at(time, wave[bit], [end])[0] > vddd / 2) << (6 - index)
                    for index, bit in enumerate(bench.CODE_BITS))

    def wrong_in(*chosen_kinds):
        chosen = np.isin(kinds, chosen_kinds)
        if not chosen.any():
            raise measure.MeasureError(f"no cycle of kind {', '.join(chosen_kinds)} in the stimulus")
        return measure.wrong_decisions(expected[chosen], decided[chosen])

    return result + [
        ("wrong_decisions", wrong),
        ("recovery_wrong", wrong_in("half_scale_recovery", "half_scale_recovery_same")),
        ("full_scale_recovery_wrong", wrong_in("full_scale_recovery", "full_scale_recovery_same")),
        ("same_sign_recovery_wrong", wrong_in("half_scale_recovery_same", "full_scale_recovery_same")),
        ("residual_offset_mv", residual * 1e3),
        ("trip_up_mv", trip_up * 1e3),
        ("trip_down_mv", trip_down * 1e3),
        ("cal_cycles", count),
        ("dac_unsettled_lsb", unsettled),
        ("dac_lsb_mv", lsb * 1e3),
        ("dac_vote_spread_lsb", float(spread.max())),
        ("power_mw", (analog + digital) * 1e3),
        ("power_vdda_mw", analog * 1e3),
        ("power_vddd_mw", digital * 1e3),
        ("gated_edges_after_done", gate["edges_after_done"]),
        ("gated_last_pulse_ns", gate["last_pulse"] * 1e9),
        ("full_power_up", int(powerup)),
        ("reset_release_us", release * 1e6),
        ("time_points", time.size),
        ("trim_sign", sign),
        ("trim_code", magnitude if sign else -magnitude),
    ]


def main():
    vdd, vddd, folder = bench.corner()
    powerup = full_power_up(os.environ.get("SIGNOFF_SEED"))
    cycles = chain_stimulus.read()
    discard = discarded_votes()
    output, retried = simulate(folder, powerup)
    reversals, output = bench.cosim_reversals(output)
    bench.check("chain", output)
    fallback = FALLBACK.search(output)
    if fallback:
        raise bench.SimulationError(f"chain: the operating point failed ({fallback.group(0)})")

    wave = measure.read_table(folder / "chain.txt", COLUMNS)
    results = figures(wave, vdd, vddd, powerup, cycles, discard)
    results += [("cosim_time_reversals", reversals), ("retried_runs", retried)]
    for name, value in results:
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
