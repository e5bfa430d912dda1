"""Figures from ngspice output for the VIGIL-COMP benches."""

import math
import numbers
import re
from pathlib import Path
from statistics import NormalDist

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


# input checks

def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({value!r})")
    return number


def _trace(t, *signals):
    """Check a time axis and the signals sampled on it."""
    time = _vector("time", t)
    if time.size < 2:
        raise MeasureError("time: needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time: not in increasing order")
    arrays = [time]
    for index, signal in enumerate(signals):
        array = _vector(f"signal {index + 1}", signal)
        if array.size != time.size:
            raise MeasureError(
                f"signal {index + 1}: {array.size} samples against {time.size} time points")
        arrays.append(array)
    return arrays


def _bits(name, values):
    array = _vector(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name}: decisions must be 0 or 1")
    return array.astype(int)


def _pair(inputs, decisions):
    x = _vector("inputs", inputs)
    d = _bits("decisions", decisions)
    if x.size != d.size:
        raise MeasureError(f"{x.size} inputs against {d.size} decisions")
    return x, d


def _edge_kind(edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return rising_edges if edge == "rise" else falling_edges


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


# file reading

def read_table(path, columns):
    """Read an ngspice wrdata file into a dict of arrays.

    Both layouts are accepted: the default one with a time column before
    every vector ("t v1 t v2 ...") and the one from `set wr_singlescale`
    ("t v1 v2 ..."). A header line from `set wr_vecnames` is skipped. The
    names in `columns` are given in wrdata order and 'time' is added.
    """
    names = list(columns)
    if not names:
        raise MeasureError("no column names given")
    if "time" in names or len(set(names)) != len(names):
        raise MeasureError(f"column names must be unique and not 'time': {names}")

    file = Path(path)
    try:
        text = file.read_text()
    except OSError as error:
        raise MeasureError(f"{file}: cannot read ({error.strerror})") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if width is None and not rows and not any(_is_number(token) for token in tokens):
            width = len(tokens)
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{file}:{number}: not a number in {line.strip()!r}") from None
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasureError(f"{file}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{file}: no data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{file}: contains NaN or infinity")
    if width == 2 * len(names):
        time = table[:, 0]
        for index in range(1, len(names)):
            other = table[:, 2 * index]
            if not np.allclose(other, time, rtol=1e-9, atol=0.0):
                raise MeasureError(
                    f"{file}: time column of {names[index]!r} differs from the first")
        data = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    elif width == len(names) + 1:
        time = table[:, 0]
        data = {name: table[:, index + 1] for index, name in enumerate(names)}
    else:
        raise MeasureError(f"{file}: {width} columns do not fit {len(names)} vectors")
    return {"time": time.copy(), **{name: array.copy() for name, array in data.items()}}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# edges and sampling

def _crossings(t, v, threshold, rising):
    time, signal = _trace(t, v)
    level = _number("threshold", threshold)
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"no {kind} crossing of {level:g}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upward, linearly interpolated."""
    return _crossings(t, v, threshold, rising=True)


def falling_edges(t, v, threshold):
    """Times where v crosses threshold downward, linearly interpolated."""
    return _crossings(t, v, threshold, rising=False)


def sample_at(t, v, times):
    """v linearly interpolated at the given times, which must lie in the trace."""
    time, signal = _trace(t, v)
    points = _vector("times", times)
    if points.min() < time[0] or points.max() > time[-1]:
        raise MeasureError(
            f"sample times {points.min():g}..{points.max():g} outside the trace "
            f"{time[0]:g}..{time[-1]:g}")
    return np.interp(points, time, signal)


def decisions(t, clk, q, vdd, edge="rise", before=20e-12):
    """Logic value of q (above vdd/2) read `before` seconds ahead of each clock edge."""
    time, clock, output = _trace(t, clk, q)
    half = _positive("vdd", vdd) / 2
    lead = _number("before", before)
    if lead < 0:
        raise MeasureError(f"before must not be negative, got {lead}")
    edges = _edge_kind(edge)(time, clock, half)
    return (sample_at(time, output, edges - lead) > half).astype(int)


# decision statistics

def wrong_decisions(inputs, decisions):
    """Cycles where the decision disagrees with the sign of the differential input."""
    x, d = _pair(inputs, decisions)
    if np.any(x == 0):
        raise MeasureError("an input of exactly 0 has no expected decision")
    return int(np.count_nonzero(d != (x > 0)))


def trip_point(inputs, decisions):
    """Trip point of a monotonic input ramp and the number of output changes.

    The trip point is the midpoint across the first change of decision.
    More than one change (noise or hysteresis) shows in the count.
    """
    x, d = _pair(inputs, decisions)
    if x.size < 2:
        raise MeasureError("a ramp needs at least two inputs")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("inputs are not a strictly monotonic ramp")
    changes = np.flatnonzero(np.diff(d) != 0)
    if changes.size == 0:
        raise MeasureError(f"decision never changes over {x[0]:g}..{x[-1]:g}")
    first = changes[0]
    return float((x[first] + x[first + 1]) / 2), int(changes.size)


def residual_offset(up_inputs, up_decisions, down_inputs, down_decisions):
    """Worse trip point of an up and a down ramp, as (magnitude, up, down)."""
    if not np.all(np.diff(_vector("up_inputs", up_inputs)) > 0):
        raise MeasureError("up_inputs must increase")
    if not np.all(np.diff(_vector("down_inputs", down_inputs)) < 0):
        raise MeasureError("down_inputs must decrease")
    up, _ = trip_point(up_inputs, up_decisions)
    down, _ = trip_point(down_inputs, down_decisions)
    return max(abs(up), abs(down)), up, down


# calibration

def cal_cycles(t, clk, rst_n, done, vdd):
    """Rising clock edges from reset release up to the one that raised done.

    Edges are counted from the first one after rst_n rises through vdd/2.
    The controller updates on the rising edge, so done is read halfway to
    the next rising edge, and the first edge with done high there counts
    as the last cycle. done must be low at release.
    """
    time, clock, reset, finished = _trace(t, clk, rst_n, done)
    half = _positive("vdd", vdd) / 2
    release = rising_edges(time, reset, half)[0]
    if sample_at(time, finished, [release])[0] > half:
        raise MeasureError("done is already high at reset release")

    edges = rising_edges(time, clock, half)
    edges = edges[edges > release]
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges after reset release")
    period = np.diff(edges)
    reads = edges + np.append(period, period[-1]) / 2
    usable = reads <= time[-1]
    high = sample_at(time, finished, reads[usable]) > half
    if not np.any(high):
        raise MeasureError(f"done never rises in {np.count_nonzero(usable)} clock cycles")
    return int(np.argmax(high)) + 1


def _logic_changes(time, signal, half):
    """Times where a logic signal crosses half the supply, either way."""
    above = signal > half
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (half - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def dac_unsettled(t, clk, difference, rst_n, done, sign, magnitude, vdd, discard):
    """How far the trim DAC still is from its settled value at each step's first counted decision.

    difference is DACN - DACP, sign the TRIM_S line and magnitude the list of
    TRIM_M lines, most significant first. A bit step starts at the rising
    edge of clk that precedes a change of the code during calibration. Its
    first counted decision is made `discard` rising edges later and its last
    vote on the edge before the next step starts. The sign step changes no
    code, so it is placed one step length before the first bit step, which
    must leave it after the reset release.

    The LSB is the slope of the settled difference at the last votes against
    the signed code there, with TRIM_S high counted positive. The result is
    (largest distance in LSB, LSB in volts, distance of every step in LSB,
    spread of the difference over every step's counted decisions in LSB).
    The spread shows what the comparator's own kick does to the reference.
    """
    time, clock, diff, reset, finished, code_sign, *bits = _trace(t, clk, difference, rst_n, done, sign,
                                                                  *magnitude)
    if not bits:
        raise MeasureError("no magnitude bits given")
    half = _positive("vdd", vdd) / 2
    if isinstance(discard, (bool, np.bool_)) or not isinstance(discard, (int, np.integer)) or discard < 1:
        raise MeasureError(f"discard must be a whole number of at least 1, got {discard!r}")

    release = rising_edges(time, reset, half)[0]
    finish = rising_edges(time, finished, half)
    finish = finish[finish > release]
    if finish.size == 0:
        raise MeasureError("done never rises after reset release")
    edges = rising_edges(time, clock, half)
    edges = edges[edges > release]
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges after reset release")
    period = float(np.median(np.diff(edges)))

    # code changes during calibration, each to the clock edge before it
    changes = np.concatenate([_logic_changes(time, line, half) for line in (code_sign, *bits)])
    changes = np.sort(changes[(changes > release) & (changes < finish[0])])
    starts = []
    for moment in changes:
        before = np.flatnonzero(edges < moment)
        if before.size == 0 or moment - edges[before[-1]] > period / 2:
            raise MeasureError(f"code change at {moment:g} s follows no clock edge")
        if not starts or before[-1] != starts[-1]:
            starts.append(int(before[-1]))
    if len(starts) < max(len(bits), 2):
        raise MeasureError(f"{len(starts)} code changes for {len(bits)} bit steps")
    bit_steps = np.array(starts[:len(bits)])
    length = int(bit_steps[1] - bit_steps[0])
    if length <= discard or np.any(np.diff(bit_steps) != length):
        raise MeasureError(f"code changes at clock edges {starts} are not evenly spaced steps")
    # the last bit step may clear its bit where it ends
    if starts[len(bits):] not in ([], [int(bit_steps[-1]) + length]):
        raise MeasureError(f"code changes at clock edges {starts[len(bits):]} after the last bit step")
    steps = np.concatenate(([bit_steps[0] - length], bit_steps))
    if steps[0] < 0:
        raise MeasureError("the sign step would start before the reset release")
    if steps[-1] + length - 1 >= edges.size:
        raise MeasureError("the trace ends before the last step's last vote")

    first = edges[steps + discard]
    last = edges[steps + length - 1]
    unsettled = sample_at(time, diff, first) - sample_at(time, diff, last)
    counted = np.array([sample_at(time, diff, edges[step + discard:step + length]) for step in steps])
    settled = sample_at(time, diff, last)
    weights = 2 ** np.arange(len(bits) - 1, -1, -1)
    levels = np.array([sample_at(time, line, last) > half for line in bits]).astype(int)
    codes = np.where(sample_at(time, code_sign, last) > half, 1, -1) * (weights @ levels)
    if np.unique(codes).size < 2:
        raise MeasureError("the steps hold fewer than two codes, so there is no LSB")
    lsb = float(np.polyfit(codes, settled, 1)[0])
    if lsb <= 0:
        raise MeasureError(f"the DAC difference falls with the code (slope {lsb:g} V)")
    distance = np.abs(unsettled) / lsb
    spread = np.ptp(counted, axis=1) / lsb
    return float(distance.max()), lsb, distance, spread


def trim_figures(codes, nulls):
    """Trim DAC figures from the input null voltage at every signed code.

    codes must hold -127..127 exactly once each (sign-magnitude, one zero)
    and nulls the input in volts that nulls the front end at that code.
    A positive code is meant to raise the trip point, so a reversed DAC
    gives a negative range_mv rather than a passing one. Returns a dict:
    range_mv, step_max_mv (largest step between adjacent codes), slope_mv
    (least-squares mV per code, signed) and nonmonotonic (adjacent steps
    against the slope's sign).
    """
    code = _vector("codes", codes)
    null = _vector("nulls", nulls)
    if code.size != null.size:
        raise MeasureError(f"{code.size} codes against {null.size} nulls")
    if not np.all(code == np.round(code)):
        raise MeasureError("codes must be integers")
    code = code.astype(int)
    if np.unique(code).size != code.size:
        raise MeasureError("duplicate codes")
    expected = np.arange(-127, 128)
    if code.size != expected.size or not np.array_equal(np.sort(code), expected):
        missing = sorted(set(expected) - set(code))
        extra = sorted(set(code) - set(expected))
        raise MeasureError(f"codes must cover -127..127, missing {missing[:5]} extra {extra[:5]}")

    order = np.argsort(code)
    code = code[order]
    null_mv = null[order] * 1e3
    zero = null_mv[127]
    step = np.diff(null_mv)
    slope = float(np.polyfit(code, null_mv, 1)[0])
    return {
        "range_mv": float(min(null_mv[-1] - zero, zero - null_mv[0])),
        "step_max_mv": float(np.max(np.abs(step))),
        "slope_mv": slope,
        "nonmonotonic": int(np.count_nonzero(step * slope < 0)),
    }


# dynamics

def _edges_and_crossings(t, clk, out, vdd, edge, period, still_ok=False):
    """The chosen clock edges, the window (one period) and every crossing of out through vdd/2.

    An output that never crosses fails unless `still_ok`, which returns no crossings.
    """
    time, clock, output = _trace(t, clk, out)
    half = _positive("vdd", vdd) / 2
    edges = _edge_kind(edge)(time, clock, half)
    if period is None:
        if edges.size < 2:
            raise MeasureError("one clock edge only, give the period")
        window = float(np.median(np.diff(edges)))
    else:
        window = _positive("period", period)

    above = output >= half
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        if still_ok:
            return edges, window, np.array([])
        raise MeasureError("output never crosses vdd/2")
    fraction = (half - output[index]) / (output[index + 1] - output[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return edges, window, crossings


def edge_delay(t, clk, out, vdd, edge="rise", period=None):
    """Delay from each clock edge to the next crossing of out through vdd/2.

    The crossing may go either way and must come within one clock period,
    taken from the median spacing of the chosen edges unless given.
    """
    edges, window, crossings = _edges_and_crossings(t, clk, out, vdd, edge, period)

    delays = []
    for start in edges:
        later = crossings[crossings > start]
        if later.size == 0 or later[0] - start > window:
            raise MeasureError(f"no output crossing within a period of the edge at {start:g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def bounded_edge_delay(t, clk, out, vdd, edge="rise", period=None):
    """edge_delay, with an edge that has no crossing within the window counted as the window.

    Returns the delays and the number of such late edges. The window is then
    a lower bound on that edge's delay, so a figure held to less than the
    window still fails. An output that never crosses has every edge late: a
    latch stuck on one side has not decided, which the figure must show.
    """
    edges, window, crossings = _edges_and_crossings(t, clk, out, vdd, edge, period, still_ok=True)

    delays, late = [], 0
    for start in edges:
        later = crossings[crossings > start]
        if later.size == 0 or later[0] - start > window:
            delays.append(window)
            late += 1
        else:
            delays.append(later[0] - start)
    return np.array(delays), late


def overdrive_range(overdrives, nominal, tolerance=0.05):
    """Smallest and largest |overdrive|, each within `tolerance` of nominal, or MeasureError."""
    values = np.abs(_vector("overdrives", overdrives))
    target = _positive("nominal", nominal)
    share = _positive("tolerance", tolerance)
    low, high = float(values.min()), float(values.max())
    if low < target * (1 - share) or high > target * (1 + share):
        raise MeasureError(f"overdrive {low:.4g} to {high:.4g} at the decisions, "
                           f"not {target:.4g} within {share:.0%}")
    return low, high


def decision_figures(wave, trip, vdd, overdrive, period, settle):
    """Figures of a run whose input alternates by +/-overdrive about the trip point every cycle.

    wave holds time, clk, outp, outn, inp and inn; only the rising clock edges
    after `settle` are timed. Each one should be followed within half a period
    by a crossing of both outputs, and the overdrive is read from the inputs
    0.1 ns before the edge. The decision is read from both outputs 20 ps
    before the falling edge, where the SR stage holds them.
    """
    missing = [name for name in ("time", "clk", "outp", "outn", "inp", "inn") if name not in wave]
    if missing:
        raise MeasureError(f"the run saved no {', '.join(missing)}")
    half = _positive("vdd", vdd) / 2
    window = _positive("period", period) / 2
    time = _vector("time", wave["time"])
    keep = time > _number("settle", settle)
    clock, positive, negative = (_vector(name, wave[name])[keep] for name in ("clk", "outp", "outn"))
    timed = time[keep]

    # the SR stage sets one output a gate after the other, so the later crossing ends the decision;
    # an edge still undecided half a period later counts as half a period, a lower bound
    positive_delay, positive_late = bounded_edge_delay(timed, clock, positive, vdd, "rise", window)
    negative_delay, negative_late = bounded_edge_delay(timed, clock, negative, vdd, "rise", window)
    delays = np.maximum(positive_delay, negative_delay)
    late = int(np.count_nonzero((positive_delay >= window) | (negative_delay >= window)))

    edges = rising_edges(timed, clock, half)
    applied = sample_at(time, _vector("inp", wave["inp"]) - _vector("inn", wave["inn"]), edges - 0.1e-9)
    applied = applied - _number("trip", trip)
    low, high = overdrive_range(applied, overdrive)

    # outputs that agree at the read have not decided: late, and wrong
    read = decisions(timed, clock, positive, vdd, "fall", before=20e-12)
    agree = read == decisions(timed, clock, negative, vdd, "fall", before=20e-12)
    if agree.size != delays.size or agree.all():
        raise MeasureError("OUTP and OUTN agree at every decision")
    delays = np.where(agree, window, delays)
    late = int(np.count_nonzero(delays >= window))
    wrong = wrong_decisions(applied[~agree], read[~agree]) + int(np.count_nonzero(agree))
    return {
        "decision_ns": float(np.max(delays)) * 1e9,
        "decision_outp_ns": float(np.max(positive_delay)) * 1e9,
        "decision_outn_ns": float(np.max(negative_delay)) * 1e9,
        "decision_wrong": wrong,
        "late_decisions": late,
        "overdrive_low_mv": low * 1e3,
        "overdrive_high_mv": high * 1e3,
    }


def decision_time(t, clk, out, vdd, edge="rise", period=None):
    """Largest clock-to-output delay over all edges, in seconds."""
    return float(np.max(edge_delay(t, clk, out, vdd, edge, period)))


def kickback_peak(t, v, t_start, t_stop, reference=None):
    """Largest |v - reference| in [t_start, t_stop], in volts.

    The reference defaults to the median of v in the window.
    """
    time, signal = _trace(t, v)
    start = _number("t_start", t_start)
    stop = _number("t_stop", t_stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} not inside the trace")
    inside = signal[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two samples in the window")
    level = np.median(inside) if reference is None else _number("reference", reference)
    return float(np.max(np.abs(inside - level)))


def kickback_levels(t, pins, difference, windows, tolerance=1e-6):
    """Single-ended kickback peak of each held input level, in volts.

    `pins` maps each pin's name to its trace, `difference` is the sources'
    differential level, and `windows` lists (t_start, t_stop, level). The
    sources must sit at the window's level over the whole window, within
    `tolerance`, so a deck whose schedule has drifted from its script fails
    instead of judging the wrong cycles. Returns (level, peak, pin) for each
    window, in window order, with the larger pin's peak.
    """
    if not pins:
        raise MeasureError("no pin traces given")
    if not windows:
        raise MeasureError("no windows given")
    time, source = _trace(t, difference)
    limit = _number("tolerance", tolerance)
    results = []
    for t_start, t_stop, level in windows:
        wanted = _number("level", level)
        start = _number("t_start", t_start)
        stop = _number("t_stop", t_stop)
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:g}..{stop:g} not inside the trace")
        held = source[(time >= start) & (time <= stop)]
        if held.size < 2 or np.max(np.abs(held - wanted)) > limit:
            raise MeasureError(f"sources not held at {wanted:g} V over {start:g}..{stop:g}")
        peak, pin = max((kickback_peak(t, trace, start, stop), name) for name, trace in pins.items())
        results.append((wanted, peak, pin))
    return results


# trip search and noise

def bisect(decide, low, high, steps):
    """Trip point of decide(vin) -> 0/1 between low and high after `steps` halvings."""
    lower = _number("low", low)
    upper = _number("high", high)
    if not lower < upper:
        raise MeasureError(f"low {lower:g} must be below high {upper:g}")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 1:
        raise MeasureError(f"steps must be a positive integer, got {steps!r}")

    def ask(vin):
        answer = decide(vin)
        if answer not in (0, 1):
            raise MeasureError(f"decide({vin:g}) returned {answer!r}, not 0 or 1")
        return int(answer)

    if ask(lower) != 0:
        raise MeasureError(f"decide({lower:g}) is 1, the trip point is below the range")
    if ask(upper) != 1:
        raise MeasureError(f"decide({upper:g}) is 0, the trip point is above the range")
    for _ in range(steps):
        middle = (lower + upper) / 2
        if ask(middle):
            upper = middle
        else:
            lower = middle
    return (lower + upper) / 2


def search_trip(inputs, decisions):
    """Trip point from the record of a bisection run inside a deck.

    The first run is at the low end of the range and must decide 0, the
    second at the high end and must decide 1; every later run lies between
    them. The answer is the midpoint of the highest 0 and the lowest 1, which
    must keep that order.
    """
    x, d = _pair(inputs, decisions)
    if x.size < 3:
        raise MeasureError(f"a search needs its two ends and one halving, got {x.size} runs")
    low, high = x[0], x[1]
    if not low < high:
        raise MeasureError(f"the search starts at {low:g} and {high:g}, not low then high")
    if d[0] != 0 or d[1] != 1:
        raise MeasureError("the trip point is outside the searched range")
    if np.any(x[2:] <= low) or np.any(x[2:] >= high):
        raise MeasureError("a halving lies outside the searched range")
    below, above = x[d == 0].max(), x[d == 1].min()
    if not below < above:
        raise MeasureError(f"decisions are not monotonic: 0 at {below:g}, 1 at {above:g}")
    return float((below + above) / 2)


def _latch_fit(v1, p1, v2, p2):
    low = _number("v1", v1)
    high = _number("v2", v2)
    first = _number("p1", p1)
    second = _number("p2", p2)
    if not low < high:
        raise MeasureError(f"v1 {low:g} must be below v2 {high:g}")
    for name, p in (("p1", first), ("p2", second)):
        if not 0 < p < 1:
            raise MeasureError(f"{name} = {p:g} gives no estimate, it must be strictly between 0 and 1")
    if not first < second:
        raise MeasureError(f"p2 {second:g} must be above p1 {first:g}")
    z1 = NormalDist().inv_cdf(first)
    z2 = NormalDist().inv_cdf(second)
    sigma = (high - low) / (z2 - z1)
    return sigma, low - sigma * z1


def latch_sigma(v1, p1, v2, p2):
    """RMS input noise of a latch from its fraction of ones at two inputs.

    Assumes P(1 | v) = Phi((v - vos) / sigma). The result is in the unit of v.
    """
    return _latch_fit(v1, p1, v2, p2)[0]


def latch_offset(v1, p1, v2, p2):
    """Latch offset vos from the same two points as latch_sigma."""
    return _latch_fit(v1, p1, v2, p2)[1]


def probit_fit(inputs, decisions, iterations=50):
    """Offset, sigma and the standard error of sigma from single decisions at known inputs.

    Maximum likelihood for P(1 | v) = Phi((v - vos) / sigma), fitted by
    Newton steps on a = -vos / sigma and b = 1 / sigma. The errors come from
    the inverse of the Fisher information at the fit.
    """
    x, d = _pair(inputs, decisions)
    if np.unique(x).size < 2:
        raise MeasureError("a probit fit needs at least two input levels")
    if d.min() == d.max():
        raise MeasureError(f"every decision is {d[0]}, so the fit has nothing to work with")
    ones, zeros = x[d == 1], x[d == 0]
    if ones.max() < zeros.min():
        raise MeasureError("the decisions fall as the input rises")
    if zeros.max() < ones.min():
        raise MeasureError("the decisions separate without overlap, so sigma has no estimate")

    normal = NormalDist()
    cdf = np.vectorize(normal.cdf)
    spread = float(np.std(x)) or 1.0
    a, b = -float(np.mean(x)) / spread, 1.0 / spread
    design = np.column_stack([np.ones_like(x), x])
    for _ in range(iterations):
        z = a + b * x
        p = np.clip(cdf(z), 1e-12, 1 - 1e-12)
        density = np.exp(-z * z / 2) / math.sqrt(2 * math.pi)
        weight = density ** 2 / (p * (1 - p))
        score = design.T @ ((d - p) * density / (p * (1 - p)))
        information = design.T @ (design * weight[:, None])
        step = np.linalg.solve(information, score)
        a, b = a + step[0], b + step[1]
        if abs(step[1]) < 1e-10 * abs(b) and abs(step[0]) < 1e-10:
            break
    else:
        raise MeasureError("the probit fit did not converge")
    if not b > 0:
        raise MeasureError("the fitted slope is not positive")
    covariance = np.linalg.inv(information)
    sigma = 1 / b
    return -a / b, sigma, math.sqrt(covariance[1, 1]) / b ** 2


def edge_samples(t, clk, v, vdd, delay, nominal, tolerance=0.25e-9):
    """v at `delay` after the rising clk edge found near each nominal time.

    Every nominal time must have exactly one edge within the tolerance, so a
    missing or extra edge fails.
    """
    time, clock, signal = _trace(t, clk, v)
    after = _number("delay", delay)
    window = _positive("tolerance", tolerance)
    expected = _vector("nominal", nominal)
    edges = rising_edges(time, clock, _positive("vdd", vdd) / 2)
    found = []
    for when in expected:
        near = edges[np.abs(edges - when) <= window]
        if near.size != 1:
            raise MeasureError(f"{near.size} rising edges within {window:g} s of {when:g} s, expected one")
        found.append(near[0])
    if edges.size != expected.size:
        raise MeasureError(f"{edges.size} rising edges against {expected.size} expected")
    return sample_at(time, signal, np.array(found) + after)


def alternating_gain(outputs, inputs, spread=0.1):
    """Gain from outputs read at inputs that alternate in sign about a centre.

    Each pair of neighbouring reads gives (out_k - out_k-1) / (in_k - in_k-1),
    and the figure is their mean. The input must change at every read, the
    gain must be positive, and the pairs must agree within `spread` of their
    mean, or the reads are not those of a linear stage.
    """
    y = _vector("outputs", outputs)
    x = _vector("inputs", inputs)
    if y.size != x.size:
        raise MeasureError(f"{y.size} outputs against {x.size} inputs")
    if x.size < 2:
        raise MeasureError("a gain needs at least two reads")
    step = np.diff(x)
    if np.any(np.abs(step) < 1e-3 * np.max(np.abs(step))) or np.any(step[1:] * step[:-1] >= 0):
        raise MeasureError("the input does not alternate at every read")
    gains = np.diff(y) / step
    gain = float(np.mean(gains))
    if not gain > 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    if np.max(np.abs(gains - gain)) > spread * gain:
        raise MeasureError(f"gains {gains.min():g} to {gains.max():g} disagree by more than {spread:g} of their mean")
    return gain


def reset_referral(front_end, latch, dc_gain, settled_gain, decision_gain):
    """Input-referred parts for a preamp reset to zero and released before the decision.

    front_end maps each part to its output rms from .noise (V) and latch is
    the latch's own rms at its inputs. With g the decision gain over the
    settled gain, a single pole released x time constants earlier passes
    signal as 1 - exp(-x) = g and its own white noise as sqrt(1 - exp(-2x)),
    so every front-end part over the DC gain grows by sqrt((2 - g) / g). The
    latch is divided by the decision gain itself.
    """
    gain = _positive("dc_gain", dc_gain)
    settled = _positive("settled_gain", settled_gain)
    reached = _positive("decision_gain", decision_gain)
    fraction = reached / settled
    if fraction > 1.1:
        raise MeasureError(f"decision gain {reached:g} exceeds the settled gain {settled:g}")
    # within the reads' tolerance of settling, the reset costs nothing
    fraction = min(fraction, 1.0)
    growth = math.sqrt((2 - fraction) / fraction)
    parts = {}
    for name, value in front_end.items():
        number = _number(str(name), value)
        if number < 0:
            raise MeasureError(f"{name}: negative part {number:g}")
        parts[name] = number / gain * growth
    parts["latch"] = _number("latch", latch) / reached
    if parts["latch"] < 0:
        raise MeasureError("latch: negative part")
    return parts, growth


def quadrature(parts):
    """Root sum of squares of a dict of named, non-negative parts."""
    if not parts:
        raise MeasureError("no parts to add")
    total = 0.0
    for name, value in parts.items():
        number = _number(str(name), value)
        if number < 0:
            raise MeasureError(f"{name}: negative part {number:g}")
        total += number * number
    return math.sqrt(total)


# supply and drift

def supply_power(t, i, v, t0, t1):
    """Mean power drawn from a supply over [t0, t1], in watts.

    ngspice reports the current into the source's + terminal, which is
    negative for a supply delivering power, so the sign is flipped here.
    """
    time, current, voltage = _trace(t, i, v)
    start = _number("t0", t0)
    stop = _number("t1", t1)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} not inside the trace")
    power = -current * voltage
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    energy = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return float(energy / (stop - start))


def drift_figure(offsets):
    """Worst offset over temperature as (magnitude, signed value).

    offsets maps temperature to offset. The unit is kept, so the benches
    pass millivolts for drift.offset_mv.
    """
    if not offsets:
        raise MeasureError("no offsets given")
    values = [_number(f"offset at {temp}", value) for temp, value in offsets.items()]
    worst = max(values, key=abs)
    return abs(worst), worst


# output

_NAME = re.compile(r"[A-Za-z_]\w*")


def format_figure(name, value):
    """The line `name = value` read by the sign-off tool."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise MeasureError(f"bad figure name {name!r}")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: {value!r} is not a figure")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {_number(name, value):.6g}"


# power-up

def settle_time(t, v, until, tolerance):
    """Last time up to `until` that v was outside a relative band about its value at `until`."""
    time, value = _trace(t, v)
    end = _number("until", until)
    share = _positive("tolerance", tolerance)
    if not time[0] < end <= time[-1]:
        raise MeasureError(f"until={end:g} s lies outside the trace")
    final = sample_at(time, value, [end])[0]
    if final == 0:
        raise MeasureError("a zero final value has no relative band")
    outside = np.flatnonzero((np.abs(value - final) > share * abs(final)) & (time <= end))
    if outside.size == 0:
        raise MeasureError("the value never left its band, so there is no settling to time")
    return float(time[outside[-1]])


def held_still(t, v, t0, t1):
    """Largest |v - v(t1)| over [t0, t1], relative to |v(t1)|.

    For a run that starts from an operating point: a node that was truly
    settled there stays within numerical noise until t1.
    """
    time, value = _trace(t, v)
    start = _number("t0", t0)
    stop = _number("t1", t1)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} not inside the trace")
    final = sample_at(time, value, [stop])[0]
    if final == 0:
        raise MeasureError("a zero final value has no relative band")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(np.max(np.abs(value[inside] - final)) / abs(final))


# clock gate

def gated_clock(t, clk, gclk, done, vdd):
    """What a clock gate passes once done rises, as a dict.

    edges_after_done counts rising edges of gclk after done crosses vdd/2.
    last_pulse is the width of the last high pulse of gclk that began
    before done rose, and clock_high the median high time of clk, so a gate
    that cuts its last pulse short shows as last_pulse well below
    clock_high. peak_after is the highest gclk once that pulse has fallen
    below a tenth of vdd.
    """
    time, clock, gated, finished = _trace(t, clk, gclk, done)
    half = _positive("vdd", vdd) / 2
    done_at = rising_edges(time, finished, half)[0]

    rises = rising_edges(time, clock, half)
    falls = falling_edges(time, clock, half)
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    if not highs:
        raise MeasureError("clk has no complete high pulse")

    gated_rises = rising_edges(time, gated, half)
    before = gated_rises[gated_rises < done_at]
    if before.size == 0:
        raise MeasureError("the gated clock never rose before done")
    gated_falls = falling_edges(time, gated, half)
    ends = gated_falls[gated_falls > before[-1]]
    if ends.size == 0:
        raise MeasureError("the gated clock stays high after done")
    low = np.flatnonzero((time > ends[0]) & (gated < 0.1 * 2 * half))
    if low.size < 2:
        raise MeasureError("the gated clock does not settle low after its last pulse")
    after = np.arange(time.size) >= low[0]
    return {
        "edges_after_done": int(np.count_nonzero(gated_rises > done_at)),
        "last_pulse": float(ends[0] - before[-1]),
        "clock_high": float(np.median(highs)),
        "peak_after": float(np.max(gated[after])),
    }
