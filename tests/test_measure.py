"""Tests for vigil.measure."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vigil import measure  # noqa: E402
from vigil.measure import (  # noqa: E402
    search_trip,
    MeasureError, bisect, cal_cycles, decision_time, decisions, drift_figure,
    edge_delay, falling_edges, format_figure, kickback_peak, latch_offset,
    latch_sigma, quadrature, read_table, residual_offset, rising_edges,
    sample_at, supply_power, trim_figures, trip_point, wrong_decisions)

CASES = Path(__file__).parent / "cases" / "measure"
VDD = 1.2


def pwl(points, step):
    """A piecewise-linear waveform sampled every `step` seconds."""
    corners = np.array(points, dtype=float)
    time = np.arange(corners[0, 0], corners[-1, 0] + step / 2, step)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def clock(edges, period, stop, rise=50e-12):
    """Clock with rising edges (mid-swing) at `edges` and 50 % duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + period / 2
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, VDD),
                   (fall - rise / 2, VDD), (fall + rise / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


# read_table

def test_read_table_pairs():
    table = read_table(CASES / "rc_pairs.txt", ["inp", "out", "supply"])
    assert sorted(table) == ["inp", "out", "supply", "time"]
    assert table["time"].size == 62
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(2e-9)
    assert table["inp"][-1] == pytest.approx(1.2)
    assert table["out"][-1] == pytest.approx(0.920959577)

    # the source current is what flows through 1 kohm, into the + terminal
    current = -(table["inp"] - table["out"]) / 1e3
    assert np.allclose(table["supply"], current, rtol=1e-5, atol=1e-12)


@pytest.mark.parametrize("name", ["rc_named.txt", "rc_single.txt"])
def test_read_table_other_layouts(name):
    reference = read_table(CASES / "rc_pairs.txt", ["inp", "out", "supply"])
    table = read_table(CASES / name, ["inp", "out", "supply"])
    for key in reference:
        assert np.array_equal(table[key], reference[key])


@pytest.mark.parametrize("name, columns", [
    ("missing.txt", ["inp", "out", "supply"]),
    ("bad_short_row.txt", ["inp", "out", "supply"]),
    ("bad_number.txt", ["inp", "out", "supply"]),
    ("bad_time.txt", ["inp", "out", "supply"]),
    ("rc_pairs.txt", ["inp", "out"]),
    ("rc_pairs.txt", ["inp", "out", "supply", "extra"]),
    ("rc_pairs.txt", ["inp", "inp", "supply"]),
    ("rc_pairs.txt", []),
])
def test_read_table_rejects(name, columns):
    with pytest.raises(MeasureError):
        read_table(CASES / name, columns)


def test_read_table_rejects_empty_and_nan(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(MeasureError):
        read_table(empty, ["v"])
    nan = tmp_path / "nan.txt"
    nan.write_text(" 0.0 1.0\n 1e-9 nan\n")
    with pytest.raises(MeasureError):
        read_table(nan, ["v"])


# edges and sampling

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_edges_interpolate():
    assert np.allclose(rising_edges(TRIANGLE_T, TRIANGLE_V, 0.25), [0.25, 2.25])
    assert np.allclose(falling_edges(TRIANGLE_T, TRIANGLE_V, 0.25), [1.75, 3.75])


@pytest.mark.parametrize("function", [rising_edges, falling_edges])
@pytest.mark.parametrize("t, v, threshold", [
    ([0, 1, 2], [0.2, 0.2, 0.2], 0.6),
    ([0, 1, 2], [0.0, 1.0], 0.5),
    ([], [], 0.5),
    ([0, 1, 2], [0.0, math.nan, 1.0], 0.5),
    ([0, 2, 1], [0.0, 1.0, 0.0], 0.5),
    ([0, 1, 2], [0.0, 1.0, 0.0], math.nan),
])
def test_edges_reject(function, t, v, threshold):
    with pytest.raises(MeasureError):
        function(t, v, threshold)


def test_sample_at():
    assert np.allclose(sample_at(TRIANGLE_T, TRIANGLE_V, [0.5, 1.25, 4.0]), [0.5, 0.75, 0.0])
    with pytest.raises(MeasureError):
        sample_at(TRIANGLE_T, TRIANGLE_V, [4.5])
    with pytest.raises(MeasureError):
        sample_at(TRIANGLE_T, TRIANGLE_V, [math.nan])
    with pytest.raises(MeasureError):
        sample_at(TRIANGLE_T, TRIANGLE_V, [])


# decisions

def flop_trace(bits, period=5e-9, delay=100e-12, first=1e-9):
    """Clock and a flop output that takes bits[k] `delay` after rising edge k."""
    edges = [first + k * period for k in range(len(bits) + 1)]
    stop = edges[-1] + period
    time, clk = pwl(clock(edges, period, stop), 5e-12)
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, bit in zip(edges, bits):
        points += [(edge + delay - 10e-12, level), (edge + delay + 10e-12, VDD * bit)]
        level = VDD * bit
    points.append((stop, level))
    return time, clk, np.interp(time, *np.array(points).T)


def test_decisions_rise_and_fall():
    bits = [1, 1, 0, 1, 0, 0, 1]
    time, clk, q = flop_trace(bits)
    # before a rising edge the flop still holds the previous cycle
    assert list(decisions(time, clk, q, VDD)) == [0] + bits
    assert list(decisions(time, clk, q, VDD, edge="fall")) == bits + [bits[-1]]
    assert decisions(time, clk, q, VDD).dtype.kind == "i"


def test_decisions_before_reaches_back():
    bits = [1, 0, 1, 1]
    time, clk, q = flop_trace(bits, first=6e-9)
    # 4.95 ns ahead lands just after the previous edge, before q has moved
    assert list(decisions(time, clk, q, VDD, before=4.95e-9)) == [0, 0] + bits[:-1]
    with pytest.raises(MeasureError):
        decisions(time, clk, q, VDD, before=6.5e-9)
    with pytest.raises(MeasureError):
        decisions(time, clk, q, VDD, before=-1e-12)


@pytest.mark.parametrize("change", ["vdd", "edge", "flat", "nan", "length"])
def test_decisions_reject(change):
    time, clk, q = flop_trace([1, 0, 1])
    vdd, edge = VDD, "rise"
    if change == "vdd":
        vdd = 0.0
    elif change == "edge":
        edge = "both"
    elif change == "flat":
        clk = np.zeros_like(clk)
    elif change == "nan":
        q = q.copy()
        q[10] = math.nan
    else:
        q = q[:-1]
    with pytest.raises(MeasureError):
        decisions(time, clk, q, vdd, edge=edge)


def test_wrong_decisions():
    inputs = [1e-3, -1e-3, 2e-3, -2e-3]
    assert wrong_decisions(inputs, [1, 0, 1, 1]) == 1
    assert wrong_decisions(inputs, [0, 1, 0, 0]) == 3
    assert wrong_decisions(inputs, [1, 0, 1, 0]) == 0


@pytest.mark.parametrize("inputs, bits", [
    ([1e-3, 0.0], [1, 0]),
    ([1e-3, -1e-3], [1]),
    ([1e-3, -1e-3], [1, 2]),
    ([1e-3, math.nan], [1, 0]),
    ([], []),
])
def test_wrong_decisions_reject(inputs, bits):
    with pytest.raises(MeasureError):
        wrong_decisions(inputs, bits)


# trip point and residual offset

UP = np.arange(-3, 4) * 1e-3
DOWN = UP[::-1]


def test_trip_point_up_and_down():
    trip, changes = trip_point(UP, [0, 0, 0, 0, 0, 1, 1])
    assert trip == pytest.approx(1.5e-3) and changes == 1
    trip, changes = trip_point(DOWN, [1, 1, 1, 1, 1, 0, 0])
    assert trip == pytest.approx(-1.5e-3) and changes == 1


def test_trip_point_noisy_uses_first_change():
    trip, changes = trip_point(UP, [0, 0, 1, 0, 1, 1, 1])
    assert trip == pytest.approx(-1.5e-3) and changes == 3


@pytest.mark.parametrize("inputs, bits", [
    (UP, [0] * 7),
    (UP, [1] * 7),
    ([0.0, 1e-3, 0.5e-3], [0, 1, 1]),
    ([1e-3, 1e-3], [0, 1]),
    ([1e-3], [0]),
    (UP, [0, 1]),
])
def test_trip_point_reject(inputs, bits):
    with pytest.raises(MeasureError):
        trip_point(inputs, bits)


def ramp_bits(inputs, trip):
    return [int(x > trip) for x in inputs]


@pytest.mark.parametrize("up_trip, down_trip, up_value, down_value", [
    (0.43e-3, -0.72e-3, 0.45e-3, -0.75e-3),
    (-0.72e-3, 0.43e-3, -0.75e-3, 0.45e-3),
])
def test_residual_offset_takes_worse(up_trip, down_trip, up_value, down_value):
    up = np.arange(-20, 21) * 0.1e-3
    down = up[::-1]
    result = residual_offset(up, ramp_bits(up, up_trip), down, ramp_bits(down, down_trip))
    assert result == (pytest.approx(0.75e-3), pytest.approx(up_value), pytest.approx(down_value))


def test_residual_offset_rejects_swapped_ramps():
    with pytest.raises(MeasureError):
        residual_offset(DOWN, ramp_bits(DOWN, 0), UP, ramp_bits(UP, 0))
    with pytest.raises(MeasureError):
        residual_offset(UP, [0] * 7, DOWN, ramp_bits(DOWN, 0))


# calibration cycles

def cal_trace(done_after, release=12.3e-9, reset_done=False, cycles=170):
    """200 MHz clock, reset released at `release`, done raised 150 ps after
    rising edge number `done_after` counted from the release."""
    period = 5e-9
    edges = [1e-9 + k * period for k in range(cycles)]
    stop = edges[-1] + period
    time, clk = pwl(clock(edges, period, stop), 10e-12)
    rst_n = np.interp(time, [0, release - 50e-12, release + 50e-12, stop], [0, 0, VDD, VDD])
    after = [edge for edge in edges if edge > release]
    if done_after is None:
        done = np.zeros_like(time)
    else:
        rise = after[done_after - 1] + 150e-12
        done = np.interp(time, [0, rise - 25e-12, rise + 25e-12, stop], [0, 0, VDD, VDD])
    if reset_done:
        done = np.full_like(time, VDD)
    return time, clk, rst_n, done


@pytest.mark.parametrize("count", [155, 154, 1])
def test_cal_cycles(count):
    assert cal_cycles(*cal_trace(count), VDD) == count


def test_cal_cycles_ignores_edges_before_release():
    time, clk, rst_n, done = cal_trace(155, release=30.2e-9)
    assert cal_cycles(time, clk, rst_n, done, VDD) == 155


@pytest.mark.parametrize("change", ["never", "high_at_reset", "no_release"])
def test_cal_cycles_reject(change):
    if change == "never":
        trace = cal_trace(None)
    elif change == "high_at_reset":
        trace = cal_trace(None, reset_done=True)
    else:
        time, clk, rst_n, done = cal_trace(155)
        trace = (time, clk, np.zeros_like(rst_n), done)
    with pytest.raises(MeasureError):
        cal_cycles(*trace, VDD)


# trim DAC settling during calibration

SEARCH = [0, 64, 96, 80, 72, 76, 78, 79]   # code of each step, sign first
DAC_LSB = 0.5e-3
DAC_OFFSET = 3e-3


def search_trace(codes=SEARCH, tau=2.567e-9, delay=0.2e-9, sign=1, final=78, slope=DAC_LSB):
    """A search with 19 edges a step, the sign step starting on the second edge
    after the release. The code changes `delay` after its edge, and DACN - DACP
    follows it with one time constant."""
    period = 5e-9
    release = 12.3e-9
    edges = 1e-9 + period * np.arange(175)
    after = edges[edges > release]
    starts = [after[1 + 19 * step] for step in range(len(codes))]
    done_at = after[1 + 19 * len(codes) + 1] + 150e-12
    stop = edges[-1] + period
    time, clk = pwl(clock(edges, period, stop), 10e-12)

    changes = [(start + delay, code) for start, code in zip(starts[1:], codes[1:])]
    changes.append((starts[-1] + 19 * period + delay, final))
    level = np.zeros_like(time)
    target = np.zeros_like(time)
    previous = 0.0
    for moment, code in changes:
        later = time >= moment
        level[later] = code
        step = np.exp(-(time[later] - moment) / tau)
        target[later] = sign * slope * code + (previous - sign * slope * code) * step
        previous = sign * slope * code
    difference = DAC_OFFSET + target

    def line(values):
        return VDD * values.astype(float)

    magnitude = [line((level.astype(int) >> bit) & 1 == 1) for bit in range(6, -1, -1)]
    trim_s = line((time >= changes[0][0]) & (sign > 0))
    rst_n = np.interp(time, [0, release - 50e-12, release + 50e-12, stop], [0, 0, VDD, VDD])
    done = np.interp(time, [0, done_at - 25e-12, done_at + 25e-12, stop], [0, 0, VDD, VDD])
    return time, clk, difference, rst_n, done, trim_s, magnitude


def test_dac_unsettled_known_answer():
    # the first counted decision comes 14.8 ns after each change
    worst, lsb, steps, spread = measure.dac_unsettled(*search_trace(), VDD, 3)
    assert lsb == pytest.approx(DAC_LSB, rel=1e-4)
    left = math.exp(-14.8e-9 / 2.567e-9)
    assert worst == pytest.approx(64 * left, rel=2e-3)
    assert steps == pytest.approx([0, 64 * left, 32 * left, 16 * left, 8 * left, 4 * left, 2 * left, left],
                                  rel=2e-3, abs=1e-6)
    # the votes of a step settle monotonically, so they spread by the first one's distance
    assert spread == pytest.approx(steps, rel=2e-3, abs=1e-6)


def test_dac_unsettled_spread_catches_a_kick():
    # one vote kicked by 0.4 LSB in the middle of the last step leaves the distance alone
    time, clk, difference, rst_n, done, trim_s, magnitude = search_trace()
    kicked = difference.copy()
    edges = rising_edges(time, clk, VDD / 2)
    edges = edges[edges > 12.3e-9]
    vote = edges[1 + 19 * 7 + 10]
    kicked[np.abs(time - vote) < 0.5e-9] += 0.4 * DAC_LSB
    worst, _, steps, spread = measure.dac_unsettled(time, clk, kicked, rst_n, done, trim_s, magnitude, VDD, 3)
    assert worst == pytest.approx(64 * math.exp(-14.8e-9 / 2.567e-9), rel=2e-3)
    assert spread[-1] == pytest.approx(0.4, rel=1e-2)


def test_dac_unsettled_counts_discards_and_sign():
    # one edge later leaves exp(-5 / 2.567) of the answer; a negative sign gives the same distance
    worst, _, _, _ = measure.dac_unsettled(*search_trace(), VDD, 4)
    assert worst == pytest.approx(64 * math.exp(-19.8e-9 / 2.567e-9), rel=2e-3)
    worst, lsb, _, _ = measure.dac_unsettled(*search_trace(sign=-1), VDD, 3)
    assert lsb == pytest.approx(DAC_LSB, rel=1e-4)
    assert worst == pytest.approx(64 * math.exp(-14.8e-9 / 2.567e-9), rel=2e-3)


def test_dac_unsettled_final_change_is_no_step():
    _, _, steps, _ = measure.dac_unsettled(*search_trace(final=79), VDD, 3)
    assert steps.size == 8


@pytest.mark.parametrize("fault", ["no_done", "flat", "reversed", "mid_cycle", "no_bits", "nan", "discard",
                                   "missing_step", "short"])
def test_dac_unsettled_rejects(fault):
    time, clk, difference, rst_n, done, trim_s, magnitude = search_trace()
    discard = 3
    if fault == "no_done":
        done = np.zeros_like(done)
    elif fault == "flat":
        difference = np.full_like(difference, DAC_OFFSET)
    elif fault == "reversed":
        difference = 2 * DAC_OFFSET - difference
    elif fault == "mid_cycle":
        time, clk, difference, rst_n, done, trim_s, magnitude = search_trace(delay=3e-9)
    elif fault == "no_bits":
        magnitude = []
    elif fault == "nan":
        difference = difference.copy()
        difference[500] = np.nan
    elif fault == "discard":
        discard = 0
    elif fault == "missing_step":
        time, clk, difference, rst_n, done, trim_s, magnitude = search_trace(codes=SEARCH[:-1], final=76)
    else:
        keep = time < 700e-9
        time, clk, difference, rst_n, done, trim_s = (
            signal[keep] for signal in (time, clk, difference, rst_n, done, trim_s))
        magnitude = [line[keep] for line in magnitude]
    with pytest.raises(MeasureError):
        measure.dac_unsettled(time, clk, difference, rst_n, done, trim_s, magnitude, VDD, discard)


# trim DAC

CODES = np.arange(-127, 128)


def bent_dac():
    """0.2 mV steps, one 0.35 mV step (5 to 6) and one backward step (-50 to -49)."""
    step = np.full(254, 0.2e-3)
    step[5 + 127] = 0.35e-3
    step[-50 + 127] = -0.05e-3
    null = np.concatenate(([0.0], np.cumsum(step)))
    return null - null[127] + 1e-3


def test_trim_figures_linear():
    figures = trim_figures(CODES, 2e-3 + 0.2e-3 * CODES)
    assert figures["range_mv"] == pytest.approx(25.4)
    assert figures["step_max_mv"] == pytest.approx(0.2)
    assert figures["slope_mv"] == pytest.approx(0.2)
    assert figures["nonmonotonic"] == 0


@pytest.mark.parametrize("mirror", [False, True])
def test_trim_figures_bent(mirror):
    null = bent_dac()
    if mirror:
        null = -null[::-1]
    # the shuffled order must not matter
    order = np.random.default_rng(1).permutation(CODES.size)
    figures = trim_figures(CODES[order], null[order])
    assert figures["range_mv"] == pytest.approx(25.15)
    assert figures["step_max_mv"] == pytest.approx(0.35)
    assert figures["slope_mv"] == pytest.approx(0.2, abs=0.005)
    assert figures["nonmonotonic"] == 1


def test_trim_figures_reversed_dac_fails():
    figures = trim_figures(CODES, -0.2e-3 * CODES)
    assert figures["range_mv"] == pytest.approx(-25.4)
    assert figures["slope_mv"] == pytest.approx(-0.2)
    assert figures["step_max_mv"] == pytest.approx(0.2)
    assert figures["nonmonotonic"] == 0


def test_trim_figures_counts_against_negative_slope():
    null = -bent_dac()
    figures = trim_figures(CODES, null)
    assert figures["slope_mv"] < 0
    assert figures["nonmonotonic"] == 1


@pytest.mark.parametrize("change", ["duplicate", "missing", "fraction", "outside", "nan", "length"])
def test_trim_figures_reject(change):
    codes = CODES.astype(float)
    nulls = 0.2e-3 * CODES
    if change == "duplicate":
        codes[-1] = 126
    elif change == "missing":
        codes, nulls = codes[:-1], nulls[:-1]
    elif change == "fraction":
        codes[3] += 0.5
    elif change == "outside":
        codes[-1] = 128
    elif change == "nan":
        nulls[7] = math.nan
    else:
        nulls = nulls[:-1]
    with pytest.raises(MeasureError):
        trim_figures(codes, nulls)


# clock-to-output delay

DELAYS = [120e-12, 80e-12, 200e-12, 150e-12]


def delay_trace(delays, skip=None, period=1e-9):
    edges = [1e-9 + k * period for k in range(len(delays))]
    stop = edges[-1] + period
    time, clk = pwl(clock(edges, period, stop), 1e-12)
    points = [(0.0, VDD)]
    level = VDD
    for index, (edge, delay) in enumerate(zip(edges, delays)):
        if index == skip:
            continue
        points += [(edge + delay - 10e-12, level), (edge + delay + 10e-12, VDD - level)]
        level = VDD - level
    points.append((stop, level))
    return time, clk, np.interp(time, *np.array(points).T)


def test_edge_delay_both_directions():
    time, clk, out = delay_trace(DELAYS)
    assert np.allclose(edge_delay(time, clk, out, VDD), DELAYS, atol=0.1e-12, rtol=0)
    assert decision_time(time, clk, out, VDD) == pytest.approx(200e-12, abs=0.1e-12)
    assert decision_time(*delay_trace(DELAYS[::-1]), VDD) == pytest.approx(200e-12, abs=0.1e-12)


def test_edge_delay_falling_clock():
    time, clk, out = delay_trace(DELAYS)
    inverted = VDD - clk
    assert np.allclose(edge_delay(time, inverted, out, VDD, edge="fall"), DELAYS,
                       atol=0.1e-12, rtol=0)

    # from the rising edges of the inverted clock the output moves half a period later,
    # and the last of them has no output edge after it
    with pytest.raises(MeasureError):
        edge_delay(time, inverted, out, VDD)
    early = time < 4.4e-9
    first = edge_delay(time[early], inverted[early], out[early], VDD)
    assert np.allclose(first, [0.5e-9 + delay for delay in DELAYS[1:]], atol=0.1e-12, rtol=0)


@pytest.mark.parametrize("change", ["skip", "flat", "single"])
def test_edge_delay_reject(change):
    if change == "skip":
        trace = delay_trace(DELAYS, skip=2)
    elif change == "flat":
        time, clk, out = delay_trace(DELAYS)
        trace = (time, clk, np.zeros_like(out))
    else:
        trace = delay_trace(DELAYS[:1])
    with pytest.raises(MeasureError):
        edge_delay(*trace, VDD)


# decision runs

TIMED = [0.30e-9, 0.31e-9, 0.30e-9, 0.52e-9, 0.30e-9, 0.30e-9, 0.30e-9, 0.30e-9]
LATER = [0.36e-9, 0.33e-9, 0.45e-9, 0.35e-9, 0.36e-9, 0.33e-9, 0.36e-9, 0.33e-9]


def decision_run(positive, negative, overdrive=0.6e-3, trip=2e-3, inverted=False, period=5e-9):
    """Inputs alternating about the trip point from one falling clock edge to the next, and
    OUTP and OUTN each crossing at its own delay after every rising edge."""
    edges = [(k + 1) * period for k in range(len(positive))]
    stop = edges[-1] + 0.6 * period
    time, clk = pwl(clock(edges, period, stop), 5e-12)
    signs = [1 if k % 2 == 0 else -1 for k in range(len(edges))]
    points = [(0.0, trip + signs[0] * overdrive)]
    for edge, sign, after in zip(edges, signs, signs[1:] + [-signs[-1]]):
        points += [(edge + period / 2 - 25e-12, trip + sign * overdrive),
                   (edge + period / 2 + 25e-12, trip + after * overdrive)]
    points.append((stop, trip - signs[-1] * overdrive))
    difference = np.interp(time, *np.array(points).T)

    # the first decision is positive, so an output that rises on it starts low
    def output(delays, rises_first):
        level = 0.0 if rises_first else VDD
        points = [(0.0, level)]
        for edge, delay in zip(edges, delays):
            points += [(edge + delay - 10e-12, level), (edge + delay + 10e-12, VDD - level)]
            level = VDD - level
        points.append((stop, level))
        return np.interp(time, *np.array(points).T)

    return {"time": time, "clk": clk, "outp": output(positive, not inverted),
            "outn": output(negative, inverted), "inp": 0.3 + difference / 2, "inn": 0.3 - difference / 2}


def figures_of(wave, trip=2e-3, overdrive=0.6e-3):
    return measure.decision_figures(wave, trip, VDD, overdrive, 5e-9, 4e-9)


@pytest.mark.parametrize("positive, negative", [(TIMED, LATER), (LATER, TIMED)])
def test_decision_takes_the_later_output(positive, negative):
    figures = figures_of(decision_run(positive, negative))
    assert figures["decision_ns"] == pytest.approx(0.52, abs=1e-3)
    assert figures["decision_outp_ns"] == pytest.approx(max(positive) * 1e9, abs=1e-3)
    assert figures["decision_outn_ns"] == pytest.approx(max(negative) * 1e9, abs=1e-3)
    assert figures["decision_wrong"] == 0


@pytest.mark.parametrize("late_output", ["outn", "outp"])
def test_decision_counts_the_gate_after_a_negative_decision(late_output):
    # one output follows the other by 0.12 ns, only when the decision is negative
    late = [0.42e-9 if k % 2 else 0.30e-9 for k in range(8)]
    early = [0.30e-9] * 8
    wave = decision_run(*((early, late) if late_output == "outn" else (late, early)))
    figures = figures_of(wave)
    assert figures["decision_ns"] == pytest.approx(0.42, abs=1e-3)
    assert figures[f"decision_{late_output}_ns"] == pytest.approx(0.42, abs=1e-3)
    other = "outp" if late_output == "outn" else "outn"
    assert figures[f"decision_{other}_ns"] == pytest.approx(0.30, abs=1e-3)


def test_decision_counts_wrong_signs():
    figures = figures_of(decision_run(TIMED, LATER, inverted=True))
    assert figures["decision_wrong"] == 8


@pytest.mark.parametrize("overdrive", [0.6e-3, 0.575e-3, 0.625e-3])
def test_decision_overdrive_within_five_percent(overdrive):
    figures = figures_of(decision_run(TIMED, LATER, overdrive=overdrive))
    assert figures["overdrive_low_mv"] == pytest.approx(overdrive * 1e3, abs=1e-4)
    assert figures["overdrive_high_mv"] == pytest.approx(overdrive * 1e3, abs=1e-4)


@pytest.mark.parametrize("overdrive, trip", [(0.5e-3, 2e-3), (0.7e-3, 2e-3), (0.56e-3, 2e-3),
                                             (0.64e-3, 2e-3), (0.6e-3, 2.1e-3), (0.6e-3, 1.9e-3)])
def test_decision_overdrive_off_fails(overdrive, trip):
    wave = decision_run(TIMED, LATER, overdrive=overdrive)
    with pytest.raises(MeasureError, match="overdrive"):
        figures_of(wave, trip=trip)


@pytest.mark.parametrize("change", ["no outn", "outn late", "outputs agree", "both still alike"])
def test_decision_broken_outputs_fail(change):
    wave = decision_run(TIMED, LATER)
    if change == "no outn":
        del wave["outn"]
    elif change == "both still alike":
        wave["outp"] = wave["outn"] = np.zeros_like(wave["outn"])
    elif change == "outn late":
        # a crossing 2.6 ns after the edge falls outside the half period
        wave["outn"] = decision_run(TIMED, [2.6e-9] * 8)["outn"]
    else:
        wave["outn"] = wave["outp"].copy()
    with pytest.raises(MeasureError):
        figures_of(wave)


@pytest.mark.parametrize("stuck", ["outn", "outp"])
def test_decision_with_one_output_still_counts_every_edge_late(stuck):
    wave = decision_run(TIMED, LATER)
    wave[stuck] = np.zeros_like(wave[stuck])
    figures = figures_of(wave)
    assert figures["late_decisions"] == 8
    assert figures["decision_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures[f"decision_{stuck}_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["decision_wrong"] == 4


@pytest.mark.parametrize("high", ["outp", "outn"])
def test_decision_stuck_on_one_side_fails_the_time_and_half_the_signs(high):
    # a latch that never leaves one decision: OUTP and OUTN still and opposite
    wave = decision_run(TIMED, LATER)
    low = "outn" if high == "outp" else "outp"
    wave[high] = np.full_like(wave[high], VDD)
    wave[low] = np.zeros_like(wave[low])
    figures = figures_of(wave)
    assert figures["late_decisions"] == 8
    assert figures["decision_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["decision_wrong"] == 4


@pytest.mark.parametrize("late_edge", [0, 5])
def test_decision_undecided_within_half_a_period_counts_half_a_period(late_edge):
    # neither output moves within the evaluation, so the SR stage holds the previous decision
    positive, negative = list(TIMED), list(LATER)
    positive[late_edge] = negative[late_edge] = 2.6e-9
    figures = figures_of(decision_run(positive, negative))
    assert figures["late_decisions"] == 1
    assert figures["decision_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["decision_wrong"] == 1


@pytest.mark.parametrize("stuck_edge", [0, 5])
def test_decision_with_outputs_agreeing_at_one_read_counts_late_and_wrong(stuck_edge):
    wave = decision_run(TIMED, LATER)
    edge = (stuck_edge + 1) * 5e-9
    # OUTN pulled to OUTP's level over that cycle's read only
    window = (wave["time"] > edge + 2.0e-9) & (wave["time"] < edge + 2.6e-9)
    wave["outn"] = np.where(window, wave["outp"], wave["outn"])
    figures = figures_of(wave)
    assert figures["late_decisions"] == 1
    assert figures["decision_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["decision_wrong"] == 1


def test_decision_on_time_has_no_late_edge():
    assert figures_of(decision_run(TIMED, LATER))["late_decisions"] == 0


def test_decision_file_without_outn_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "decision_four_vectors.txt", ["clk", "outp", "outn", "inp", "inn"])
    assert set(read_table(CASES / "decision_four_vectors.txt", ["clk", "outp", "inp", "inn"])) == \
        {"time", "clk", "outp", "inp", "inn"}


# kickback

def kickback_trace(spike, dip):
    """0.6 V input with a spike at 2 ns and a dip at 6 ns."""
    return pwl([(0, 0.6), (1.9e-9, 0.6), (2e-9, 0.6 + spike), (2.2e-9, 0.6),
                (5.9e-9, 0.6), (6e-9, 0.6 + dip), (6.2e-9, 0.6), (10e-9, 0.6)], 10e-12)


@pytest.mark.parametrize("spike, dip, worst", [
    (0.4e-3, -0.9e-3, 0.9e-3),
    (0.9e-3, -0.4e-3, 0.9e-3),
])
def test_kickback_peak(spike, dip, worst):
    time, v = kickback_trace(spike, dip)
    assert kickback_peak(time, v, 0, 10e-9) == pytest.approx(worst, rel=1e-6)
    assert kickback_peak(time, v, 1e-9, 4e-9) == pytest.approx(spike, rel=1e-6)
    assert kickback_peak(time, v, 0, 10e-9, reference=0.5) == pytest.approx(0.1 + spike, rel=1e-6)


@pytest.mark.parametrize("start, stop, reference", [
    (4e-9, 2e-9, None),
    (0, 11e-9, None),
    (-1e-9, 2e-9, None),
    (0, 10e-9, math.nan),
    (2e-9, 2.005e-9, None),
])
def test_kickback_peak_reject(start, stop, reference):
    time, v = kickback_trace(0.4e-3, -0.9e-3)
    with pytest.raises(MeasureError):
        kickback_peak(time, v, start, stop, reference)


def kickback_level_traces(first, second):
    """Two levels held 10 ns each (+0.6 V, then -0.6 V): a spike `first` on INP
    at 3 ns and a spike `second` on INN at 14 ns."""
    step = 10e-12
    time, inp = pwl([(0, 0.6), (2.9e-9, 0.6), (3e-9, 0.6 + first), (3.2e-9, 0.6), (10e-9, 0.6),
                     (10.05e-9, 0.0), (20e-9, 0.0)], step)
    _, inn = pwl([(0, 0.0), (10e-9, 0.0), (10.05e-9, 0.6), (13.9e-9, 0.6), (14e-9, 0.6 + second),
                  (14.2e-9, 0.6), (20e-9, 0.6)], step)
    _, difference = pwl([(0, 0.6), (10e-9, 0.6), (10.05e-9, -0.6), (20e-9, -0.6)], step)
    return time, {"inp": inp, "inn": inn}, difference


WINDOWS_TWO = [(1e-9, 9e-9, 0.6), (11e-9, 19e-9, -0.6)]


@pytest.mark.parametrize("first, second", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_kickback_levels_peak_each_level_and_pin(first, second):
    time, pins, difference = kickback_level_traces(first, second)
    results = measure.kickback_levels(time, pins, difference, WINDOWS_TWO)
    assert [level for level, _, _ in results] == [0.6, -0.6]
    assert results[0][1] == pytest.approx(first, rel=1e-6) and results[0][2] == "inp"
    assert results[1][1] == pytest.approx(second, rel=1e-6) and results[1][2] == "inn"
    worst = max(results, key=lambda result: result[1])
    assert worst[0] == (0.6 if first > second else -0.6)


@pytest.mark.parametrize("windows", [
    [(1e-9, 9e-9, -0.6), (11e-9, 19e-9, 0.6)],
    [(1e-9, 12e-9, 0.6)],
    [(1e-9, 9e-9, 0.3)],
    [(11e-9, 21e-9, -0.6)],
    [],
])
def test_kickback_levels_reject_a_schedule_that_does_not_match(windows):
    time, pins, difference = kickback_level_traces(2e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        measure.kickback_levels(time, pins, difference, windows)


def test_kickback_levels_need_pins():
    time, _, difference = kickback_level_traces(2e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        measure.kickback_levels(time, {}, difference, WINDOWS_TWO)


# bisection

@pytest.mark.parametrize("offset", [0.37e-3, -0.83e-3])
def test_bisect_finds_offset(offset):
    calls = []

    def decide(vin):
        calls.append(vin)
        return int(vin > offset)

    trip = bisect(decide, -5e-3, 5e-3, 30)
    assert trip == pytest.approx(offset, abs=1e-11)
    assert len(calls) == 32


@pytest.mark.parametrize("low, high, steps, answer", [
    (-5e-3, 5e-3, 20, lambda vin: int(vin > 6e-3)),
    (-5e-3, 5e-3, 20, lambda vin: int(vin > -6e-3)),
    (-5e-3, 5e-3, 20, lambda vin: int(vin < 0)),
    (-5e-3, 5e-3, 20, lambda vin: 0.5),
    (-5e-3, 5e-3, 20, lambda vin: None),
    (5e-3, -5e-3, 20, lambda vin: int(vin > 0)),
    (-5e-3, 5e-3, 0, lambda vin: int(vin > 0)),
    (-5e-3, math.nan, 20, lambda vin: int(vin > 0)),
])
def test_bisect_reject(low, high, steps, answer):
    with pytest.raises(MeasureError):
        bisect(answer, low, high, steps)


# latch noise

# Phi(-1), Phi(0), Phi(1) and Phi(2) from the standard normal table
PHI = {-1: 0.158655254, 0: 0.5, 1: 0.841344746, 2: 0.977249868}


@pytest.mark.parametrize("offset, sigma, z1, z2", [
    (-0.1e-3, 0.25e-3, -1, 1),
    (0.2e-3, 0.25e-3, 0, 2),
    (0.05e-3, 0.12e-3, -1, 2),
])
def test_latch_fit(offset, sigma, z1, z2):
    v1, v2 = offset + z1 * sigma, offset + z2 * sigma
    assert latch_sigma(v1, PHI[z1], v2, PHI[z2]) == pytest.approx(sigma, rel=1e-6)
    assert latch_offset(v1, PHI[z1], v2, PHI[z2]) == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("v1, p1, v2, p2", [
    (0.0, 0.0, 1e-4, 0.7),
    (0.0, 0.3, 1e-4, 1.0),
    (0.0, 0.7, 1e-4, 0.3),
    (0.0, 0.5, 1e-4, 0.5),
    (1e-4, 0.3, 0.0, 0.7),
    (0.0, math.nan, 1e-4, 0.7),
])
def test_latch_fit_reject(v1, p1, v2, p2):
    with pytest.raises(MeasureError):
        latch_sigma(v1, p1, v2, p2)
    with pytest.raises(MeasureError):
        latch_offset(v1, p1, v2, p2)


def test_quadrature():
    assert quadrature({"front_end": 0.3, "latch": 0.4}) == pytest.approx(0.5)
    assert quadrature({"latch": 0.12}) == pytest.approx(0.12)
    for parts in ({}, {"a": -0.1, "b": 0.2}, {"a": math.nan}):
        with pytest.raises(MeasureError):
            quadrature(parts)


# supply power

def test_supply_power_sign_and_window():
    time = [0.0, 1e-9]
    # a 1 V supply delivering a current ramp from 0 to 2 mA
    current = [0.0, -2e-3]
    assert supply_power(time, current, [1.0, 1.0], 0.25e-9, 0.75e-9) == pytest.approx(1e-3)
    assert supply_power(time, current, [1.0, 1.0], 0.0, 0.5e-9) == pytest.approx(0.5e-3)
    assert supply_power(time, [0.0, 2e-3], [1.0, 1.0], 0.0, 1e-9) == pytest.approx(-1e-3)
    assert supply_power(time, [-0.5e-3, -0.5e-3], [1.2, 1.2], 0.0, 1e-9) == pytest.approx(0.6e-3)


def test_supply_power_from_ngspice():
    table = read_table(CASES / "rc_pairs.txt", ["inp", "out", "supply"])
    time, inp = table["time"], table["inp"]
    drawn = inp * (inp - table["out"]) / 1e3
    expected = np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(time)) / 2e-9
    power = supply_power(time, table["supply"], inp, 0.0, 2e-9)
    assert power > 0
    assert power == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("t0, t1, change", [
    (0.5e-9, 0.2e-9, None),
    (0.0, 2e-9, None),
    (0.0, 1e-9, "nan"),
    (0.0, 1e-9, "length"),
])
def test_supply_power_reject(t0, t1, change):
    time, current, voltage = [0.0, 0.5e-9, 1e-9], [-1e-3, -1e-3, -1e-3], [1.2, 1.2, 1.2]
    if change == "nan":
        current[1] = math.nan
    elif change == "length":
        voltage = voltage[:2]
    with pytest.raises(MeasureError):
        supply_power(time, current, voltage, t0, t1)


# drift and output

@pytest.mark.parametrize("offsets, worst, signed", [
    ({-40: -1.2, 27: 0.1, 85: 0.8}, 1.2, -1.2),
    ({-40: 0.6, 27: 0.1, 85: -1.4}, 1.4, -1.4),
    ({-40: -0.3, 85: 0.9}, 0.9, 0.9),
    ({-40: 0.9, 85: -0.3}, 0.9, 0.9),
])
def test_drift_figure(offsets, worst, signed):
    assert drift_figure(offsets) == (pytest.approx(worst), pytest.approx(signed))


def test_drift_figure_reject():
    with pytest.raises(MeasureError):
        drift_figure({})
    with pytest.raises(MeasureError):
        drift_figure({-40: 0.2, 85: math.nan})


@pytest.mark.parametrize("name, value, line", [
    ("residual_offset_mv", 0.123456789, "residual_offset_mv = 0.123457"),
    ("range_mv", -25.4, "range_mv = -25.4"),
    ("decision_ns", 1.5e-12, "decision_ns = 1.5e-12"),
    ("cal_cycles", 155, "cal_cycles = 155"),
    ("wrong_decisions", np.int64(0), "wrong_decisions = 0"),
    ("_x1", np.float64(2.0), "_x1 = 2"),
])
def test_format_figure(name, value, line):
    assert format_figure(name, value) == line


@pytest.mark.parametrize("name, value", [
    ("1range", 1.0),
    ("range mv", 1.0),
    ("trim.range_mv", 1.0),
    ("", 1.0),
    ("power_mw", math.nan),
    ("power_mw", math.inf),
    ("power_mw", None),
    ("power_mw", "0.5"),
    ("power_mw", True),
])
def test_format_figure_reject(name, value):
    with pytest.raises(MeasureError):
        format_figure(name, value)


# settle_time

def test_settle_time_exponential():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 200001)
    v = 0.5 * (1 - np.exp(-t / tau))
    settled = measure.settle_time(t, v, 20e-6, 1e-3)
    assert settled == pytest.approx(tau * np.log(1e3), rel=2e-3)


def test_settle_time_falling_and_band_width():
    tau = 2e-6
    t = np.linspace(0, 40e-6, 400001)
    v = 0.3 + 0.5 * np.exp(-t / tau)
    assert measure.settle_time(t, v, 40e-6, 1e-3) == pytest.approx(tau * np.log(0.5 / 0.3e-3), rel=2e-3)
    assert measure.settle_time(t, v, 40e-6, 1e-2) == pytest.approx(tau * np.log(0.5 / 0.3e-2), rel=2e-3)


def test_settle_time_rejects_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.ones(11), 1e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.linspace(0, 1, 11), 2e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.linspace(0, 1, 10), 1e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.full(11, np.nan), 1e-6, 1e-3)


# held_still

def test_held_still_known_drift():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.8 + 0.8e-4 * (1 - t / 100e-9)
    assert measure.held_still(t, v, 0, 100e-9) == pytest.approx(1e-4, rel=1e-3)

    # only the window counts, and a fall reads as large as a rise
    assert measure.held_still(t, v, 50e-9, 100e-9) == pytest.approx(0.5e-4, rel=1e-2)
    assert measure.held_still(t, 1.6 - v, 0, 100e-9) == pytest.approx(1e-4, rel=1e-3)


def test_held_still_rejects_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.held_still(t, np.zeros(11), 0, 1e-6)
    with pytest.raises(MeasureError):
        measure.held_still(t, np.ones(11), 0, 2e-6)
    with pytest.raises(MeasureError):
        measure.held_still(t, np.ones(10), 0, 1e-6)
    with pytest.raises(MeasureError):
        measure.held_still(t, np.full(11, np.nan), 0, 1e-6)


# gated_clock

def gated_case(last_high, extra_edge=None, runt=None):
    """Clock at 5 ns, done rising 30 ps after the edge at 50 ns, gate closing after it."""
    period, step, stop = 5e-9, 5e-12, 80e-9
    edges = np.arange(1, 16) * period
    t, clk = pwl(clock(edges, period, stop), step)
    _, done = pwl([(0, 0), (50.03e-9, 0), (50.05e-9, VDD), (stop, VDD)], step)
    gated_edges = [edge for edge in edges if edge <= 50e-9]
    points = [(0.0, 0.0)]
    for edge in gated_edges:
        width = last_high if edge == gated_edges[-1] else period / 2
        points += [(edge - 25e-12, 0), (edge + 25e-12, VDD),
                   (edge + width - 25e-12, VDD), (edge + width + 25e-12, 0)]
    if extra_edge is not None:
        points += [(extra_edge - 25e-12, 0), (extra_edge + 25e-12, VDD),
                   (extra_edge + 1e-9, VDD), (extra_edge + 1.05e-9, 0)]
    if runt is not None:
        points += [(runt, 0), (runt + 0.1e-9, 0.3), (runt + 0.2e-9, 0)]
    points.append((stop, 0))
    _, gclk = pwl(points, step)
    return t, clk, gclk, done


def test_gated_clock_closed_cleanly():
    t, clk, gclk, done = gated_case(2.5e-9)
    result = measure.gated_clock(t, clk, gclk, done, VDD)
    assert result["edges_after_done"] == 0
    assert result["last_pulse"] == pytest.approx(2.5e-9, abs=10e-12)
    assert result["clock_high"] == pytest.approx(2.5e-9, abs=10e-12)
    assert result["peak_after"] < 0.01


def test_gated_clock_finds_leaks():
    t, clk, gclk, done = gated_case(0.6e-9)
    assert measure.gated_clock(t, clk, gclk, done, VDD)["last_pulse"] == pytest.approx(0.6e-9, abs=10e-12)

    t, clk, gclk, done = gated_case(2.5e-9, extra_edge=65e-9)
    assert measure.gated_clock(t, clk, gclk, done, VDD)["edges_after_done"] == 1

    t, clk, gclk, done = gated_case(2.5e-9, runt=70e-9)
    result = measure.gated_clock(t, clk, gclk, done, VDD)
    assert result["edges_after_done"] == 0
    assert result["peak_after"] == pytest.approx(0.3, abs=0.01)


def test_gated_clock_rejects_bad_input():
    t, clk, gclk, done = gated_case(2.5e-9)
    with pytest.raises(MeasureError):
        measure.gated_clock(t, clk, gclk, np.zeros_like(done), VDD)
    with pytest.raises(MeasureError):
        measure.gated_clock(t, clk, np.zeros_like(gclk), done, VDD)
    with pytest.raises(MeasureError):
        measure.gated_clock(t, clk, np.full_like(gclk, VDD), done, VDD)
    with pytest.raises(MeasureError):
        measure.gated_clock(t, clk, gclk[:-1], done, VDD)
    with pytest.raises(MeasureError):
        measure.gated_clock(t, clk, gclk, done, 0)

# trip point from a bisection record

SEARCH = [-30e-3, 30e-3, 0.0, -15e-3, -7.5e-3, -11.25e-3]


def test_search_trip_known_answer():
    assert search_trip(SEARCH, [0, 1, 1, 0, 1, 0]) == pytest.approx(-9.375e-3)
    assert search_trip([-30e-3, 30e-3, 0.0, 15e-3, 7.5e-3], [0, 1, 0, 1, 1]) == pytest.approx(3.75e-3)


@pytest.mark.parametrize("inputs, bits", [
    (SEARCH, [1, 1, 1, 0, 1, 0]),
    (SEARCH, [0, 0, 1, 0, 1, 0]),
    ([30e-3, -30e-3, 0.0], [0, 1, 1]),
    (SEARCH, [0, 1, 0, 1, 1, 0]),
    ([-30e-3, 30e-3, 40e-3], [0, 1, 1]),
    ([-30e-3, 30e-3], [0, 1]),
    (SEARCH, [0, 1, 1, 0, 2, 0]),
    (SEARCH, [0, 1, 1]),
])
def test_search_trip_reject(inputs, bits):
    with pytest.raises(MeasureError):
        search_trip(inputs, bits)


# noise of a reset preamp

def single_pole_run(gain, tau, release, delay, levels, period=5e-9, step=2e-12):
    """Clock and output of a stage reset to zero at each release and amplifying the cycle's input.

    The clock rises one period after each release minus the delay, so the
    output `delay` after the edge has amplified for `release` seconds.
    """
    time = np.arange(0, (len(levels) + 1) * period, step)
    clock = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, level in enumerate(levels):
        edge = (index + 1) * period
        start = edge + delay - release
        span = (time >= start) & (time < start + period)
        output[span] = gain * level * (1 - np.exp(-(time[span] - start) / tau))
        clock[(time >= edge) & (time < edge + period / 2)] = VDD
    return time, clock, output


def test_single_pole_gain_at_the_decision():
    gain, tau, release, delay = 6.5, 0.9e-9, 2.7e-9, 0.2e-9
    levels = [2e-3 * (-1) ** (index + 1) for index in range(8)]
    time, clock, output = single_pole_run(gain, tau, release, delay, levels)
    nominal = [(index + 1) * 5e-9 for index in range(len(levels))]
    reads = measure.edge_samples(time, clock, output, VDD, delay, nominal)
    found = measure.alternating_gain(reads, levels)
    assert found == pytest.approx(gain * (1 - math.exp(-release / tau)), rel=2e-3)

    # the same reads a half nanosecond early see less of the gain
    early = measure.edge_samples(time, clock, output, VDD, delay - 0.5e-9, nominal)
    assert measure.alternating_gain(early, levels) == pytest.approx(
        gain * (1 - math.exp(-(release - 0.5e-9) / tau)), rel=2e-3)


def test_gain_with_a_swapped_sign_fails():
    levels = [2e-3 * (-1) ** (index + 1) for index in range(6)]
    time, clock, output = single_pole_run(6.5, 0.9e-9, 2.7e-9, 0.2e-9, levels)
    nominal = [(index + 1) * 5e-9 for index in range(len(levels))]
    reads = measure.edge_samples(time, clock, -output, VDD, 0.2e-9, nominal)
    with pytest.raises(MeasureError):
        measure.alternating_gain(reads, levels)


def test_gain_with_a_missing_or_extra_edge_fails():
    levels = [2e-3 * (-1) ** (index + 1) for index in range(6)]
    time, clock, output = single_pole_run(6.5, 0.9e-9, 2.7e-9, 0.2e-9, levels)
    nominal = [(index + 1) * 5e-9 for index in range(len(levels))]
    missing = clock.copy()
    missing[(time >= 15e-9) & (time < 17.5e-9)] = 0
    with pytest.raises(MeasureError):
        measure.edge_samples(time, missing, output, VDD, 0.2e-9, nominal)
    with pytest.raises(MeasureError):
        measure.edge_samples(time, clock, output, VDD, 0.2e-9, nominal[:-1])
    with pytest.raises(MeasureError):
        measure.edge_samples(time, clock, output, VDD, 0.2e-9, [value + 1e-9 for value in nominal])


@pytest.mark.parametrize("outputs, inputs", [
    ([0.01, -0.01, 0.01], [2e-3, -2e-3]),
    ([0.01, 0.011, 0.012], [2e-3, 2.1e-3, 2.2e-3]),
    ([0.013, -0.013, 0.004, -0.013], [2e-3, -2e-3, 2e-3, -2e-3]),
    ([0.013], [2e-3]),
    ([0.013, math.nan], [2e-3, -2e-3]),
])
def test_gain_rejects_unusable_reads(outputs, inputs):
    with pytest.raises(MeasureError):
        measure.alternating_gain(outputs, inputs)


def test_reset_noise_grows_as_the_single_pole_says():
    # a discrete single pole with white noise, reset to zero, against 1 - exp(-2x)
    generator = np.random.default_rng(7)
    steps, per_tau, paths = 200, 100, 20000
    decay = math.exp(-1 / per_tau)
    state = np.zeros(paths)
    for _ in range(steps):
        state = decay * state + math.sqrt(1 - decay ** 2) * generator.standard_normal(paths)
    x = steps / per_tau
    assert state.var() == pytest.approx(1 - math.exp(-2 * x), rel=0.03)

    # input-referred, the reset stage is noisier by sqrt((2 - g) / g)
    g = 1 - math.exp(-x)
    assert math.sqrt(state.var()) / g == pytest.approx(math.sqrt((2 - g) / g), rel=0.02)


def test_reset_referral_at_full_gain_is_the_dc_figure():
    front_end = {"followers": 1.0e-3, "preamp": 0.8e-3}
    parts, growth = measure.reset_referral(front_end, 0.27e-3, 6.5, 6.5, 6.5)
    assert growth == 1.0
    assert parts == pytest.approx({"followers": 1.0e-3 / 6.5, "preamp": 0.8e-3 / 6.5, "latch": 0.27e-3 / 6.5})


def test_reset_referral_at_half_gain():
    parts, growth = measure.reset_referral({"preamp": 1e-3}, 0.3e-3, 6.0, 8.0, 4.0)
    assert growth == pytest.approx(math.sqrt(3))
    assert parts["preamp"] == pytest.approx(1e-3 / 6.0 * math.sqrt(3))
    assert parts["latch"] == pytest.approx(0.3e-3 / 4.0)
    # the decision and settled gains are not interchangeable
    swapped, _ = measure.reset_referral({"preamp": 1e-3}, 0.3e-3, 6.0, 4.0, 8.0 * 0.5)
    assert swapped["latch"] == pytest.approx(0.3e-3 / 4.0)


@pytest.mark.parametrize("dc, settled, decision", [
    (6.5, 6.5, 8.0), (6.5, 6.5, 0.0), (6.5, 0.0, 3.0), (0.0, 6.5, 3.0), (6.5, 6.5, -3.0), (6.5, math.nan, 3.0),
])
def test_reset_referral_rejects_bad_gains(dc, settled, decision):
    with pytest.raises(MeasureError):
        measure.reset_referral({"preamp": 1e-3}, 0.3e-3, dc, settled, decision)


# probit fit of single decisions

def probit_decisions(offset, sigma, levels, repeats, seed):
    generator = np.random.default_rng(seed)
    inputs = np.repeat(levels, repeats)
    ones = (inputs + sigma * generator.standard_normal(inputs.size) > offset).astype(int)
    return inputs, ones


@pytest.mark.parametrize("offset, sigma", [(0.0, 0.2e-3), (0.05e-3, 0.1e-3), (-0.3e-3, 0.4e-3)])
def test_probit_fit_finds_offset_and_sigma(offset, sigma):
    levels = offset + sigma * np.array([-2, -1.5, -1, 1, 1.5, 2])
    inputs, ones = probit_decisions(offset, sigma, levels, 2000, 11)
    vos, fitted, error = measure.probit_fit(inputs, ones)
    assert fitted == pytest.approx(sigma, rel=0.05)
    assert vos == pytest.approx(offset, abs=0.05 * sigma)
    # 12000 decisions near +/-1.5 sigma leave about 1 % on sigma
    assert error / sigma == pytest.approx(1 / math.sqrt(12000 * 0.52), rel=0.15)


def test_probit_error_shrinks_as_the_root_of_the_count():
    levels = 0.2e-3 * np.array([-2, -1.5, -1, 1, 1.5, 2])
    small = measure.probit_fit(*probit_decisions(0.0, 0.2e-3, levels, 100, 3))[2]
    large = measure.probit_fit(*probit_decisions(0.0, 0.2e-3, levels, 400, 3))[2]
    assert small / large == pytest.approx(2, rel=0.25)


@pytest.mark.parametrize("inputs, ones", [
    ([1e-4, 2e-4, 3e-4], [1, 1, 1]),
    ([1e-4, 2e-4, 3e-4], [0, 0, 0]),
    ([1e-4, 1e-4, 1e-4], [0, 1, 0]),
    ([-2e-4, -1e-4, 1e-4, 2e-4], [1, 1, 0, 0]),
    ([-2e-4, -1e-4, 1e-4, 2e-4], [0, 0, 1, 1]),
    ([-2e-4, -1e-4, 1e-4], [0, 1]),
    ([-2e-4, -1e-4, 1e-4], [0, 2, 1]),
])
def test_probit_fit_rejects_unusable_decisions(inputs, ones):
    with pytest.raises(MeasureError):
        measure.probit_fit(inputs, ones)


def test_probit_fit_with_reversed_decisions_fails():
    levels = 0.2e-3 * np.array([-2, -1, 1, 2])
    inputs, ones = probit_decisions(0.0, 0.2e-3, levels, 200, 5)
    with pytest.raises(MeasureError):
        measure.probit_fit(inputs, 1 - ones)
