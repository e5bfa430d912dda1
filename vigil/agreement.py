"""Parameters of the real-number model from block simulations, and its agreement with the transistors."""

import math
import re
from pathlib import Path

import numpy as np

from vigil.measure import MeasureError, _number, _vector

UNITS = [1, 2, 4, 8, 16, 32, 64]


# simulator output

def echo_rows(output, key, width):
    """Numbers of every `echo KEY a b ...` line of ngspice output, one row a line.

    Every such line must hold exactly `width` numbers, and one line at least
    must be there.
    """
    rows = []
    for line in str(output).splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != width + 1:
            raise MeasureError(f"{key}: {len(words) - 1} values in {line.strip()!r}, expected {width}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{key}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{key}: not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"no {key!r} line in the output")
    return np.array(rows)


def keyed(output, key, expected=None):
    """`KEY NAME VALUE` lines as a dict of NAME (a number) to VALUE.

    A name given twice raises, and so does one of `expected` that is missing.
    """
    table = {}
    for name, value in echo_rows(output, key, 2):
        if name in table:
            raise MeasureError(f"{key}: {name:g} given twice")
        table[name] = value
    if expected is not None:
        missing = [name for name in expected if name not in table]
        if missing:
            raise MeasureError(f"{key}: nothing for {missing}")
    return table


def model_names(source):
    """Parameter names of vigil_comp_model, from its `names` array."""
    found = re.search(r"string\s+names\s*\[\s*\w+\s*\]\s*=\s*'\{(.*?)\};", str(source), re.S)
    if not found:
        raise MeasureError("no names array in the model source")
    names = re.findall(r'"(\w+)"', found.group(1))
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"model names are empty or repeated: {names}")
    return names


def write_params(path, params, names):
    """The model's parameter file: one `name value` line for each of its names, in its order."""
    missing = [name for name in names if name not in params]
    extra = [name for name in params if name not in names]
    if missing or extra:
        raise MeasureError(f"parameters missing {missing}, unknown {extra}")
    lines = [f"{name} {_number(name, params[name]):.10g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


# DAC alone

def dac_parameters(differential):
    """lsb_v, the seven bit weights in units and the full scale, from DACP - DACN at signed codes.

    differential maps code to volts and must hold +/-127 and +/-2^k. Each
    figure is taken from a code and its negative, so an output offset drops
    out, and the unit is the mean over the full scale. A positive code pulls
    DACP down, so lsb_v comes out negative; the sign is kept.
    """
    needed = [127, -127] + [sign * unit for unit in UNITS for sign in (1, -1)]
    missing = [code for code in needed if code not in differential]
    if missing:
        raise MeasureError(f"DAC codes missing: {missing}")
    value = {code: _number(f"code {code}", differential[code]) for code in needed}
    full_scale = (value[127] - value[-127]) / 2
    if full_scale == 0:
        raise MeasureError("the DAC output does not move with the code")
    lsb = full_scale / 127
    weights = [(value[unit] - value[-unit]) / 2 / lsb for unit in UNITS]
    return lsb, weights, full_scale


def half_unit(positive, negative, lsb):
    """Weight in units of the half unit, from DACP - DACN at +0 and -0 with CAL low."""
    unit = _number("lsb", lsb)
    if unit == 0:
        raise MeasureError("lsb is zero")
    return (_number("positive", positive) - _number("negative", negative)) / 2 / unit


# preamp and trim transfer

def compression_voltage(inputs, responses):
    """vc of vc * tanh(v / vc) fitted by least squares to responses at inputs.

    Each response must have its input's sign and a smaller magnitude; a
    response that grows faster than its input cannot be a tanh.
    """
    v = _vector("inputs", inputs)
    r = _vector("responses", responses)
    if v.size != r.size:
        raise MeasureError(f"{v.size} inputs against {r.size} responses")
    if np.any(v == 0) or np.any(np.sign(v) != np.sign(r)):
        raise MeasureError("every response must be non-zero and have its input's sign")
    if np.any(np.abs(r) >= np.abs(v)):
        raise MeasureError("a response is not compressed, so vc * tanh(v / vc) cannot fit it")

    def residual_slope(vc):
        x = v / vc
        model = vc * np.tanh(x)
        decay = np.exp(-2 * np.abs(x))
        slope = np.tanh(x) - 4 * x * decay / (1 + decay) ** 2
        return float(np.sum((model - r) * slope))

    # The error's derivative in vc rises through zero once; bisect it in log vc.
    low, high = 1e-3 * np.max(np.abs(v)), 1e4 * np.max(np.abs(v))
    if residual_slope(low) > 0 or residual_slope(high) < 0:
        raise MeasureError("no vc between 1e-3 and 1e4 times the largest input fits")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if residual_slope(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def signed_step(codes, values):
    """Slope of values against signed code, with an offset of its own for each sign."""
    return signed_fit(codes, values)[0]


def signed_fit(codes, values):
    """Slope of values against signed code, and the jump between the signs in steps.

    The sign-magnitude DAC jumps between -1 and +1 (the half unit with CAL
    low), so the fit shares the slope and lets each sign keep its own
    intercept. The second figure is half the difference of the intercepts
    over the slope, the half unit in steps. At least two codes of each sign
    are needed, and no zero.
    """
    code = _vector("codes", codes)
    value = _vector("values", values)
    if code.size != value.size:
        raise MeasureError(f"{code.size} codes against {value.size} values")
    if np.any(code == 0) or np.any(code != np.round(code)):
        raise MeasureError("codes must be non-zero integers")
    if np.unique(code).size != code.size:
        raise MeasureError("duplicate codes")
    positive = code > 0
    if np.count_nonzero(positive) < 2 or np.count_nonzero(~positive) < 2:
        raise MeasureError("each sign needs two codes")
    design = np.column_stack([code, positive, ~positive]).astype(float)
    step, positive_offset, negative_offset = np.linalg.lstsq(design, value, rcond=None)[0]
    if step == 0:
        raise MeasureError("the values do not move with the code")
    return float(step), float((positive_offset - negative_offset) / 2 / step)


def step_error_pct(model, transistors):
    """|model - transistors| / |transistors| in percent; a reversed slope gives about 200."""
    reference = _number("transistors", transistors)
    if reference == 0:
        raise MeasureError("the transistors' step is zero, so no relative error exists")
    return abs(_number("model", model) - reference) / abs(reference) * 100


# decision delay

def delay_fit(overdrives, delays, gain, vswing):
    """t0 and tau of t0 + tau * ln(vswing / (gain * |overdrive|)) by least squares."""
    od = _vector("overdrives", overdrives)
    delay = _vector("delays", delays)
    if od.size != delay.size:
        raise MeasureError(f"{od.size} overdrives against {delay.size} delays")
    if np.any(od == 0):
        raise MeasureError("a zero overdrive has no delay")
    if np.unique(np.abs(od)).size < 2:
        raise MeasureError("the fit needs two different overdrives")
    x = np.log(_number("vswing", vswing) / (_number("gain", gain) * np.abs(od)))
    tau, t0 = np.polyfit(x, delay, 1)
    return float(t0), float(tau)


def worst_by_group(labels, values):
    """Largest value of each label, as a dict in the labels' first-seen order."""
    values = _vector("values", values)
    labels = list(labels)
    if len(labels) != values.size:
        raise MeasureError(f"{len(labels)} labels against {values.size} values")
    worst = {}
    for label, value in zip(labels, values):
        worst[label] = max(value, worst.get(label, value))
    return worst


# Icarus output

def model_report(text, codes):
    """Trip points and the 0.6 mV delay printed by the model's step testbench.

    Lines `trip CODE VOLTS` for every code asked and one `delay MV NS`. A
    $fatal, an unknown value or a line of another shape raises.
    """
    trips, delay = {}, None
    for line in str(text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("FATAL:", "ERROR:") or "fatal" in line.lower() or "error" in line.lower():
            raise MeasureError(f"model testbench: {line.strip()}")
        if words[0] not in ("trip", "delay"):
            continue
        if len(words) != 3:
            raise MeasureError(f"model testbench: unreadable line {line.strip()!r}")
        try:
            first, second = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"model testbench: unreadable line {line.strip()!r}") from None
        if not (math.isfinite(first) and math.isfinite(second)):
            raise MeasureError(f"model testbench: not finite in {line.strip()!r}")
        if words[0] == "trip":
            if first != round(first) or int(first) in trips:
                raise MeasureError(f"model testbench: bad or repeated code in {line.strip()!r}")
            trips[int(first)] = second
        else:
            if delay is not None:
                raise MeasureError("model testbench: two delay lines")
            delay = (first, second)
    missing = [code for code in codes if code not in trips]
    if missing or len(trips) != len(codes):
        raise MeasureError(f"model testbench: trip points for {sorted(trips)}, asked {list(codes)}")
    if delay is None:
        raise MeasureError("model testbench: no delay line")
    return trips, delay
