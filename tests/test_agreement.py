"""Tests for vigil.agreement."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vigil import agreement  # noqa: E402
from vigil.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "agreement"
CODES = [5, 10, 20, 40, -5, -10, -20, -40]


# ngspice output

def test_echo_rows_and_keyed_read_the_front_end():
    text = (CASES / "front_end.txt").read_text()
    rows = agreement.echo_rows(text, "null", 2)
    assert rows.shape == (8, 2)
    nulls = agreement.keyed(text, "null", CODES)
    assert nulls[20] == pytest.approx(0.0056021)
    assert nulls[-40] == pytest.approx(-0.0110298)


@pytest.mark.parametrize("name", ["front_end_short_line.txt", "front_end_garbled.txt"])
def test_echo_rows_reject(name):
    with pytest.raises(MeasureError):
        agreement.echo_rows((CASES / name).read_text(), "null", 2)


def test_echo_rows_reject_empty_output():
    with pytest.raises(MeasureError):
        agreement.echo_rows("", "null", 2)


def test_keyed_rejects_repeats_and_gaps():
    with pytest.raises(MeasureError):
        agreement.keyed("null 5 1e-3\nnull 5 2e-3\n", "null")
    with pytest.raises(MeasureError):
        agreement.keyed("null 5 1e-3\n", "null", [5, 10])
    with pytest.raises(MeasureError):
        agreement.keyed("null 5 inf\n", "null")


# parameter file

def test_model_names_from_the_model():
    names = agreement.model_names((ROOT / "rtl" / "vigil_comp_model.sv").read_text())
    assert names[0] == "vos_v" and names[-1] == "seed"
    assert {"lsb_v", "gm_ratio", "vc_v", "dac_weight_6", "tau_ns"} <= set(names)
    assert len(names) == 20 and "dac_weight_half" in names
    with pytest.raises(MeasureError):
        agreement.model_names("module m; endmodule")


def test_write_params(tmp_path):
    names = ["vos_v", "lsb_v", "seed"]
    path = tmp_path / "params"
    agreement.write_params(path, {"seed": 3, "lsb_v": -4.8e-4, "vos_v": 1e-3}, names)
    assert path.read_text() == "vos_v 0.001\nlsb_v -0.00048\nseed 3\n"
    with pytest.raises(MeasureError):
        agreement.write_params(path, {"vos_v": 1e-3, "lsb_v": 1.0}, names)
    with pytest.raises(MeasureError):
        agreement.write_params(path, {"vos_v": 1e-3, "lsb_v": 1.0, "seed": 1, "extra": 2}, names)
    with pytest.raises(MeasureError):
        agreement.write_params(path, {"vos_v": math.nan, "lsb_v": 1.0, "seed": 1}, names)


# DAC

def dac(lsb, weights, offset=0.2e-3):
    """DACP - DACN of an ideal sign-magnitude DAC with the given bit weights."""
    table = {}
    for code in range(-127, 128):
        units = sum(weight for bit, weight in enumerate(weights) if (abs(code) >> bit) & 1)
        table[code] = offset + np.sign(code) * lsb * units
    return table


def test_dac_parameters_known_answer():
    weights = [1.02, 1.97, 4.0, 8.05, 15.9, 32.1, 64.0]
    scale = sum(weights) / 127
    lsb, found, full_scale = agreement.dac_parameters(dac(-0.48e-3, weights))
    assert lsb == pytest.approx(-0.48e-3 * scale, rel=1e-12)
    assert full_scale == pytest.approx(-0.48e-3 * sum(weights), rel=1e-12)
    assert found == pytest.approx([weight / scale for weight in weights], rel=1e-12)


def test_dac_parameters_keep_the_sign():
    lsb, _, _ = agreement.dac_parameters(dac(0.48e-3, [1, 2, 4, 8, 16, 32, 64]))
    assert lsb == pytest.approx(0.48e-3, rel=1e-12)


def test_dac_parameters_reject():
    table = dac(-0.48e-3, [1, 2, 4, 8, 16, 32, 64])
    del table[-16]
    with pytest.raises(MeasureError):
        agreement.dac_parameters(table)
    with pytest.raises(MeasureError):
        agreement.dac_parameters({code: 0.1 for code in range(-127, 128)})


def test_half_unit():
    assert agreement.half_unit(0.2e-3 - 0.233e-3, 0.2e-3 + 0.233e-3, -0.48e-3) == pytest.approx(0.233 / 0.48)
    assert agreement.half_unit(0.233e-3, -0.233e-3, -0.48e-3) == pytest.approx(-0.233 / 0.48)
    with pytest.raises(MeasureError):
        agreement.half_unit(1e-4, -1e-4, 0.0)
    with pytest.raises(MeasureError):
        agreement.half_unit(math.nan, -1e-4, -0.48e-3)


# compression

@pytest.mark.parametrize("vc", [0.1, 0.2])
def test_compression_voltage_known_answer(vc):
    inputs = [-0.061, -0.03, 0.03, 0.061]
    responses = [vc * math.tanh(v / vc) for v in inputs]
    assert agreement.compression_voltage(inputs, responses) == pytest.approx(vc, rel=1e-6)


def test_compression_voltage_one_point():
    assert agreement.compression_voltage([0.06], [0.2 * math.tanh(0.3)]) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("inputs, responses", [
    ([0.06], [0.061]),
    ([0.06], [-0.05]),
    ([0.0, 0.06], [0.0, 0.05]),
    ([0.06, 0.03], [0.05]),
    ([0.06], [math.nan]),
    ([], []),
])
def test_compression_voltage_rejects(inputs, responses):
    with pytest.raises(MeasureError):
        agreement.compression_voltage(inputs, responses)


# signed step and its error

def trips(step, codes=CODES, jump=0.5, offset=-4e-3):
    return [offset + step * (code + jump * np.sign(code)) for code in codes]


def test_signed_step_ignores_the_half_unit():
    assert agreement.signed_step(CODES, trips(0.27e-3)) == pytest.approx(0.27e-3, rel=1e-9)
    assert agreement.signed_step(CODES, trips(0.27e-3, jump=0)) == pytest.approx(0.27e-3, rel=1e-9)
    assert agreement.signed_step(CODES, trips(-0.27e-3)) == pytest.approx(-0.27e-3, rel=1e-9)


@pytest.mark.parametrize("jump", [0.0, 0.485, -0.3])
@pytest.mark.parametrize("step", [0.27e-3, -0.27e-3])
def test_signed_fit_gives_the_half_unit(step, jump):
    found, half = agreement.signed_fit(CODES, trips(step, jump=jump))
    assert found == pytest.approx(step, rel=1e-9)
    assert half == pytest.approx(jump, abs=1e-9)


def test_signed_step_reads_the_front_end():
    nulls = agreement.keyed((CASES / "front_end.txt").read_text(), "null", CODES)
    step = agreement.signed_step(CODES, [nulls[code] for code in CODES])
    assert step == pytest.approx(0.272141e-3, rel=1e-5)


@pytest.mark.parametrize("codes, values", [
    ([5, 10, -5], [1.0, 2.0, -1.0]),
    ([5, 10, 0, -5, -10], [1.0, 2.0, 0.0, -1.0, -2.0]),
    ([5, 5, -5, -10], [1.0, 1.0, -1.0, -2.0]),
    ([5, 10, -5, -10], [1.0, 2.0, -1.0]),
    ([5, 10.5, -5, -10], [1.0, 2.0, -1.0, -2.0]),
    ([5, 10, -5, -10], [1.0, 1.0, -1.0, -1.0]),
])
def test_signed_step_rejects(codes, values):
    with pytest.raises(MeasureError):
        agreement.signed_step(codes, values)


def test_step_error_reversed_slope_is_about_200():
    model = agreement.signed_step(CODES, trips(0.273e-3))
    reversed_front_end = agreement.signed_step(CODES, trips(-0.272e-3))
    assert agreement.step_error_pct(model, reversed_front_end) == pytest.approx(200.37, abs=0.01)


@pytest.mark.parametrize("model, transistors, expected", [
    (0.3, 0.3, 0.0), (0.33, 0.3, 10.0), (0.27, 0.3, 10.0), (-0.3, -0.33, 100 * 0.03 / 0.33),
])
def test_step_error(model, transistors, expected):
    assert agreement.step_error_pct(model, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [(0.3, 0.0), (math.nan, 0.3), (0.3, "x")])
def test_step_error_rejects(model, transistors):
    with pytest.raises(MeasureError):
        agreement.step_error_pct(model, transistors)


# decision delay

def test_delay_fit_known_answer():
    overdrives = [0.6e-3, 3e-3, 15e-3]
    delays = [0.4e-9 + 0.07e-9 * math.log(1.2 / (6.5 * od)) for od in overdrives]
    t0, tau = agreement.delay_fit(overdrives, delays, 6.5, 1.2)
    assert t0 == pytest.approx(0.4e-9, rel=1e-9)
    assert tau == pytest.approx(0.07e-9, rel=1e-9)
    t0, tau = agreement.delay_fit([-od for od in overdrives], delays, 6.5, 1.2)
    assert tau == pytest.approx(0.07e-9, rel=1e-9)


@pytest.mark.parametrize("overdrives, delays", [
    ([0.6e-3, 0.6e-3], [1e-9, 1e-9]),
    ([0.6e-3, -0.6e-3], [1e-9, 1e-9]),
    ([0.0, 3e-3], [1e-9, 0.8e-9]),
    ([0.6e-3, 3e-3], [1e-9]),
])
def test_delay_fit_rejects(overdrives, delays):
    with pytest.raises(MeasureError):
        agreement.delay_fit(overdrives, delays, 6.5, 1.2)


@pytest.mark.parametrize("first, second", [(0.86e-9, 0.88e-9), (0.88e-9, 0.86e-9)])
def test_worst_by_group_takes_the_larger(first, second):
    worst = agreement.worst_by_group([0.6, 0.6, 3.0, 3.0], [first, second, 0.7e-9, 0.75e-9])
    assert worst == {0.6: 0.88e-9, 3.0: 0.75e-9}
    assert list(worst) == [0.6, 3.0]


def test_worst_by_group_rejects():
    with pytest.raises(MeasureError):
        agreement.worst_by_group([0.6, 3.0], [1e-9])
    with pytest.raises(MeasureError):
        agreement.worst_by_group([0.6], [math.nan])


# Icarus output

def test_model_report_reads_trips_and_delay():
    trips_found, delay = agreement.model_report((CASES / "model_tb.txt").read_text(), CODES)
    assert trips_found[20] == pytest.approx(1.303738003e-3)
    assert trips_found[-40] == pytest.approx(-1.510092562e-2)
    assert delay == (0.6, 0.868)


@pytest.mark.parametrize("name", ["model_tb_fatal.txt", "model_tb_nan.txt", "model_tb_missing.txt"])
def test_model_report_rejects_files(name):
    with pytest.raises(MeasureError):
        agreement.model_report((CASES / name).read_text(), CODES)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("delay 0.600 0.868000\n", ""),
    lambda text: text + "delay 0.600 0.9\n",
    lambda text: text.replace("trip 10 -1.433086478e-03", "trip 10"),
    lambda text: text.replace("trip 10 -1.433086478e-03", "trip 10 -1.43308x6478e-03"),
    lambda text: text + "trip 10 -1.4e-03\n",
    lambda text: text + "trip 7 -1.4e-03\n",
    lambda text: "",
])
def test_model_report_rejects(change):
    text = (CASES / "model_tb.txt").read_text()
    with pytest.raises(MeasureError):
        agreement.model_report(change(text), CODES)
