"""Trip points of the front end after a history of clock cycles."""

import math
import numbers
import os
from dataclasses import dataclass

import numpy as np

from vigil import bench, measure
from vigil.measure import MeasureError

VCM = 0.3
PERIOD = 5e-9
EDGE = 50e-12
READ_AFTER = PERIOD / 4
MAX_STEP = 0.5e-9
# a run that stops with a timestep too small is run again on this fraction of its step
RETRY_FRACTION = 0.4
COLUMNS = ["clk", "outp", "outn", "xp", "xn"]
VECTORS = ["v(clk)", "v(outp)", "v(outn)", "v(xcore.xp)", "v(xcore.xn)"]


@dataclass(frozen=True)
class Evaluation:
    """One clock cycle: the differential input over its low and high phase, and their lengths.

    The input is None for the trial value. It is applied from the falling
    edge that starts the low phase up to the falling edge that ends the cycle.
    """
    vin: float = None
    low: float = PERIOD / 2
    high: float = PERIOD / 2
    read: bool = False


def count(text, default, least):
    """A whole number of cycles from `signoff sim ... --at NAME=16`, which passes 16.0; default when unset."""
    if text is None:
        return default
    value = float(text)
    if value != int(value) or value < least:
        raise ValueError(f"cycles must be a whole number of {least} or more, not {text}")
    return int(value)


def running(cycles, read_last=True):
    """Cycles at the trial input, the last one read."""
    if cycles < 1:
        raise MeasureError(f"at least one cycle, not {cycles}")
    return [Evaluation(read=read_last and index == cycles - 1) for index in range(cycles)]


class Schedule:
    """Clock edges and input levels of one transient."""

    def __init__(self, evaluations):
        self.evaluations = list(evaluations)
        if not self.evaluations or not any(cycle.read for cycle in self.evaluations):
            raise MeasureError("a schedule needs at least one cycle that is read")
        self.rises, self.falls = [], []
        time = 0.0
        for cycle in self.evaluations:
            if cycle.low < 2 * EDGE or cycle.high < 2 * EDGE:
                raise MeasureError(f"phase shorter than two edges in {cycle}")
            self.rises.append(time + cycle.low)
            self.falls.append(time + cycle.low + cycle.high)
            time = self.falls[-1]
        self.reads = [fall + READ_AFTER for fall, cycle in zip(self.falls, self.evaluations) if cycle.read]
        self.read_rises = [rise for rise, cycle in zip(self.rises, self.evaluations) if cycle.read]
        self.stop = self.falls[-1] + PERIOD / 2

    def clock(self, vddd):
        """PWL corners of the clock source; each edge takes 50 ps from its start."""
        points = [(0.0, 0.0)]
        for rise, fall in zip(self.rises, self.falls):
            points += [(rise, 0.0), (rise + EDGE, vddd), (fall, vddd), (fall + EDGE, 0.0)]
        return points

    def inputs(self, vin):
        """PWL corners of the differential input, changing at the falling edges."""
        levels = [vin if cycle.vin is None else cycle.vin for cycle in self.evaluations]
        points = [(0.0, levels[0])]
        for fall, before, after in zip(self.falls, levels, levels[1:]):
            if after != before:
                points += [(fall, before), (fall + EDGE, after)]
        return points


def pwl(points, scale=1.0, offset=0.0):
    return "pwl(" + " ".join(f"{time:.12g} {offset + scale * value:.12g}" for time, value in points) + ")"


def deck(vdd, vddd, schedule, vin, name, max_step=MAX_STEP):
    """The offset bench's front end, device under test first, on this schedule."""
    inputs = schedule.inputs(vin)
    return f"""VIGIL-COMP trip point after a history of cycles
{bench.includes(top=False)}

{bench.leaves(vdd, vddd, cal_shift=False, cal_dac=True, code=0, vcm=VCM)}

* inputs through 2 kohm
vsrcp srcp 0 {pwl(inputs, 0.5, VCM)}
vsrcn srcn 0 {pwl(inputs, -0.5, VCM)}
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer, flop loads on the falling edge
vck ck 0 {pwl(schedule.clock(vddd))}
xckbuf clk ck vddd 0 sg13g2_buf_4
{bench.flop_loads(vddd)}

.save {" ".join(VECTORS)}
.control
set wr_singlescale
set wr_vecnames
tran 50p {schedule.stop:.12g} 0 {max_step:.3g}
wrdata {name}.txt {" ".join(VECTORS)}
.endc
.end
"""


def latch_delay(time, xp, xn, vdd, start, stop):
    """First time after start that XP and XN lie vdd/2 apart, less start; None if not by stop."""
    apart = np.abs(np.asarray(xp) - np.asarray(xn))
    inside = np.flatnonzero((time > start) & (time <= stop) & (apart >= vdd / 2))
    if inside.size == 0:
        return None
    index = inside[0]
    if index == 0 or time[index - 1] <= start:
        return float(time[index] - start)
    fraction = (vdd / 2 - apart[index - 1]) / (apart[index] - apart[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start)


def read_run(wave, schedule, vdd):
    """Decision and latch delay of every read cycle, in schedule order.

    OUTP and OUTN must be at least half the supply apart at each read, so an
    undecided or garbled output fails.
    """
    missing = [name for name in ["time", *COLUMNS] if name not in wave]
    if missing:
        raise MeasureError(f"the run saved no {', '.join(missing)}")
    time = wave["time"]
    positive = measure.sample_at(time, wave["outp"], schedule.reads)
    negative = measure.sample_at(time, wave["outn"], schedule.reads)
    clock_rises = measure.rising_edges(time, wave["clk"], vdd / 2)
    results = []
    for index, (high, low) in enumerate(zip(positive, negative)):
        if abs(high - low) < vdd / 2:
            raise MeasureError(f"read {index + 1}: OUTP {high:.3f} V and OUTN {low:.3f} V hold no decision")
        rise = clock_rises[np.argmin(np.abs(clock_rises - schedule.read_rises[index]))]
        if abs(rise - schedule.read_rises[index]) > PERIOD / 4:
            raise MeasureError(f"read {index + 1}: no clock edge near {schedule.read_rises[index]:g} s")
        delay = latch_delay(time, wave["xp"], wave["xn"], vdd, rise, schedule.reads[index])
        results.append((int(high > low), delay))
    return results


def max_step(text, default):
    """A maximum time step in ps from `signoff sim ... --at max_step_ps=25`, in s; default when unset."""
    if text is None:
        return default
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the maximum step must be a positive number of ps, not {text}")
    return value * 1e-12


def run(vdd, vddd, folder, name, schedule, vin, first_step=MAX_STEP):
    """One transient, as the reads and the maximum step that ran.

    A run that stops with a timestep too small is run once more on a finer
    maximum step, and a second stop fails.
    """
    step = first_step
    try:
        bench.run(folder, name, deck(vdd, vddd, schedule, vin, name, max_step=step))
    except bench.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        step = first_step * RETRY_FRACTION
        bench.run(folder, name, deck(vdd, vddd, schedule, vin, name, max_step=step))
    return read_run(read_wave(os.path.join(folder, f"{name}.txt")), schedule, vdd), step


def read_wave(path):
    """The saved vectors of a run, which must carry exactly the names the deck asked for."""
    try:
        with open(path) as file:
            names = file.readline().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if names != ["time", *VECTORS]:
        raise MeasureError(f"{path}: vectors {names}, expected time and {VECTORS}")
    return measure.read_table(path, COLUMNS)


# trip search

@dataclass(frozen=True)
class Point:
    vin: float
    decision: int
    delay: float = None


class Bracket:
    """Trials of one trip point inside its window; the trip lies between the highest 0 and the lowest 1."""

    def __init__(self, name, low, high):
        if not low < high:
            raise MeasureError(f"{name}: window {low:g} to {high:g} is empty")
        self.name, self.low, self.high = name, float(low), float(high)
        self.points = []
        self.misses = 0

    def add(self, vin, decision, delay=None, expected=None):
        if decision not in (0, 1):
            raise MeasureError(f"{self.name}: decision {decision!r} at {vin:g}")
        if not self.low <= vin <= self.high:
            raise MeasureError(f"{self.name}: trial {vin:g} outside the window {self.low:g} to {self.high:g}")
        point = Point(float(vin), int(decision), delay)
        below, above = self.below, self.above
        if (decision and below and vin <= below.vin) or (not decision and above and vin >= above.vin):
            raise MeasureError(f"{self.name}: decisions are not monotonic at {vin:g}")
        self.points.append(point)
        self.misses = self.misses + 1 if expected is not None and decision != expected else 0
        if decision == 1 and vin == self.low:
            raise MeasureError(f"{self.name}: decides 1 at {vin:g}, the trip point is below the window")
        if decision == 0 and vin == self.high:
            raise MeasureError(f"{self.name}: decides 0 at {vin:g}, the trip point is above the window")

    @property
    def below(self):
        zeros = [point for point in self.points if point.decision == 0]
        return max(zeros, key=lambda point: point.vin) if zeros else None

    @property
    def above(self):
        ones = [point for point in self.points if point.decision == 1]
        return min(ones, key=lambda point: point.vin) if ones else None

    def span(self):
        """The range still open, window ends standing in for sides without a trial."""
        below, above = self.below, self.above
        return (below.vin if below else self.low), (above.vin if above else self.high)

    def closed(self, resolution):
        low, high = self.span()
        return self.below is not None and self.above is not None and high - low <= resolution

    def trip(self, resolution):
        if not self.closed(resolution):
            low, high = self.span()
            raise MeasureError(f"{self.name}: open between {low:g} and {high:g}")
        low, high = self.span()
        return (low + high) / 2


@dataclass(frozen=True)
class Latch:
    """Regeneration of the latch: delay = offset - tau ln|vin - trip| for small inputs."""
    tau: float
    offset: float

    def distance(self, delay):
        return math.exp((self.offset - delay) / self.tau)


def fit_latch(bracket, near=5e-3, candidates=400):
    """The latch law fitted to a bracket's trials within `near` of its open range, or None.

    The trip point is taken on a grid over the open range, tau and the offset
    by least squares at each, and the best fit is kept. Trials whose latch
    did not resolve before the read carry no delay and are left out.
    """
    low, high = bracket.span()
    points = [point for point in bracket.points if point.delay is not None
              and low - near < point.vin < high + near]
    if len(points) < 3:
        return None
    vin = np.array([point.vin for point in points])
    delay = np.array([point.delay for point in points])
    best = None
    for trip in np.linspace(low, high, candidates + 2)[1:-1]:
        distance = np.abs(vin - trip)
        if np.any(distance < 1e-9):
            continue
        design = np.column_stack([np.ones_like(distance), -np.log(distance)])
        (offset, tau), *_ = np.linalg.lstsq(design, delay, rcond=None)
        error = float(np.sum((design @ [offset, tau] - delay) ** 2))
        if 5e-12 < tau < 1e-9 and (best is None or error < best[0]):
            best = (error, Latch(float(tau), float(offset)))
    return best[1] if best else None


def interpolate(below, above, tau):
    """Trip point between a 0 and a 1 from their latch delays; an unresolved latch sits at the trip."""
    weights = [0.0 if point.delay is None else math.exp(-point.delay / tau) for point in (below, above)]
    if sum(weights) == 0:
        return (below.vin + above.vin) / 2
    return below.vin + (above.vin - below.vin) * weights[0] / sum(weights)


def one_sided(bracket, latch):
    """Trip point beyond trials that all decided alike, from their latch delays, or None.

    Two trials on the same side give the distance from tau alone, since the
    delay grows by tau ln(d1/d2) between distances d1 and d2. A single trial
    needs the latch's offset as well, which is known less well.
    """
    decision = 0 if bracket.above is None else 1
    side = sorted((point for point in bracket.points if point.decision == decision and point.delay is not None),
                  key=lambda point: point.vin, reverse=decision == 0)
    if not side:
        return None
    direction = 1 if decision == 0 else -1
    near = side[0]
    if len(side) > 1:
        ratio = math.exp((near.delay - side[1].delay) / latch.tau)
        if ratio > 1.05:
            return near.vin + direction * abs(side[1].vin - near.vin) / (ratio - 1)
    return near.vin + direction * latch.distance(near.delay)


def refit_offset(latch, bracket, near=1e-3):
    """The latch law with its offset taken from a closed bracket's trials within `near` of the trip point.

    The wide search fits the offset over millivolts, where the law starts
    to bend, so a closed bracket near the trip point gives a better one.
    """
    if latch is None or bracket.below is None or bracket.above is None:
        return latch
    low, high = bracket.span()
    trip = (low + high) / 2
    offsets = [point.delay + latch.tau * math.log(abs(point.vin - trip)) for point in bracket.points
               if point.delay is not None and high - low < abs(point.vin - trip) < near]
    return Latch(latch.tau, float(np.median(offsets))) if offsets else latch


def propose(bracket, resolution, latch=None, guess=None):
    """Next trial input and the decision expected there (None for a halving), or None when closed.

    With a latch law the trial is placed a little past the estimated trip
    point, on the side that closes the bracket soonest. After two trials
    that went against the estimate the next one halves the open range.
    An end of the window without a trial is tried once the rest is narrower
    than the resolution, so a trip point outside the window fails.
    """
    low, high = bracket.span()
    below, above = bracket.below, bracket.above
    if below and above and high - low <= resolution:
        return None
    estimate = None
    if below is None and above is None:
        estimate = guess
    elif latch is not None and bracket.misses < 2:
        if below and above:
            estimate = interpolate(below, above, latch.tau)
        else:
            estimate = one_sided(bracket, latch)

    if estimate is not None:
        margin = 0.4 * resolution
        if above and high - (estimate - margin) <= resolution:
            vin, expected = estimate - margin, 0
        elif below and estimate + margin - low <= resolution:
            vin, expected = estimate + margin, 1
        elif estimate - low > high - estimate:
            vin, expected = estimate - margin, 0
        else:
            vin, expected = estimate + margin, 1
        if low < vin < high:
            return vin, expected
        if vin <= low and below is None:
            return low, 0
        if vin >= high and above is None:
            return high, 1

    if high - low <= resolution:
        return (low, 0) if below is None else (high, 1)
    return (low + high) / 2, None


def close(bracket, decide, resolution, latch=None, guess=None, refit=False, limit=40):
    """Run trials until the bracket is closed and return its trip point.

    decide(vin) gives (decision, delay). With refit the latch law is fitted
    again to this bracket's own trials before each one.
    """
    for _ in range(limit):
        if refit:
            latch = fit_latch(bracket) or latch
        proposal = propose(bracket, resolution, latch, guess)
        if proposal is None:
            return bracket.trip(resolution)
        vin, expected = proposal
        decision, delay = decide(vin)
        bracket.add(vin, decision, delay, expected)
    raise MeasureError(f"{bracket.name}: still open after {limit} trials")


def largest(shifts):
    """The shift of largest magnitude as (magnitude, name); shifts maps names to signed values."""
    if not shifts:
        raise MeasureError("no shifts given")
    for name, value in shifts.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"shift {name}: {value!r} is not a number")
    name = max(shifts, key=lambda key: abs(shifts[key]))
    return abs(float(shifts[name])), name


class Trials:
    """Runs one schedule a call at a trial input and keeps a record of every run."""

    def __init__(self, vdd, vddd, folder, step=MAX_STEP):
        self.vdd, self.vddd, self.folder, self.step = vdd, vddd, folder, step
        self.record = []

    def __call__(self, name, schedule, vin):
        reads, step = run(self.vdd, self.vddd, self.folder, name, schedule, vin, self.step)
        self.record.append((name, vin, reads, step))
        return reads

    def first(self, name, schedule):
        """A function vin -> (decision, delay) of the schedule's first read."""
        return lambda vin: self(name, schedule, vin)[0]

    def write(self, path):
        lines = ["schedule input_mv decisions delays_ps max_step_ns"]
        for name, vin, reads, step in self.record:
            decisions = ",".join(str(decision) for decision, _ in reads)
            delays = ",".join("none" if delay is None else f"{delay * 1e12:.2f}" for _, delay in reads)
            lines.append(f"{name} {vin * 1e3:.6f} {decisions} {delays} {step * 1e9:g}")
        with open(path, "w") as file:
            file.write("\n".join(lines) + "\n")

    def retried(self):
        return sum(step != self.step for *_, step in self.record)
