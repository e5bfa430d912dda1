"""Tests for vigil.sweeps: trim transfer, budget, draws, DNL and sweep results."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vigil import sweeps  # noqa: E402
from vigil.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMS = sweeps.read_params(CASES / "logic" / "typical_params.txt")


# trim transfer

def test_trim_voltage_known_answer():
    # one unit: 0.5 / 0.85 * 0.481 mV, nearly linear at this size
    assert sweeps.trim_voltage(PARAMS, True, 1) == pytest.approx(0.5 / 0.85 * 0.481e-3, rel=1e-4)
    # full scale is compressed by tanh(61.1 mV / 120 mV)
    full = 0.5 / 0.85 * 0.12 * math.tanh(127 * 0.481e-3 / 0.12)
    assert sweeps.trim_voltage(PARAMS, True, 127) == pytest.approx(full, rel=1e-9)
    assert sweeps.trim_voltage(PARAMS, False, 127) == pytest.approx(-full, rel=1e-9)


def test_code_units_follow_the_bits():
    weights = [1, 2, 4, 8, 16, 32, 64]
    assert sweeps.code_units(weights, 5) == 5
    assert sweeps.code_units([1.1, 2, 4, 8, 16, 32, 64.5], 65) == pytest.approx(65.6)


def test_read_params_rejects(tmp_path):
    with pytest.raises(MeasureError):
        sweeps.read_params(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vos_v zero\n")
    with pytest.raises(MeasureError):
        sweeps.read_params(garbled)


# kit mismatch and budget

def test_kit_mismatch_reads_the_lines():
    kit = sweeps.kit_mismatch(CASES / "sweeps" / "moslv_mismatch.lib")
    assert kit["nmos"]["delvto"] == pytest.approx(0.0039)
    assert kit["pmos"]["factuo"] == pytest.approx(0.0033)
    assert kit["pmos"]["dl"] == pytest.approx(2e-9)


def test_kit_mismatch_missing_line_raises(tmp_path):
    short = tmp_path / "short.lib"
    text = (CASES / "sweeps" / "moslv_mismatch.lib").read_text()
    short.write_text("\n".join(line for line in text.splitlines() if "pmos_dw" not in line))
    with pytest.raises(MeasureError):
        sweeps.kit_mismatch(short)
    with pytest.raises(MeasureError):
        sweeps.kit_mismatch(tmp_path / "none.lib")


def test_pair_sigmas_known_answer():
    kit = sweeps.kit_mismatch(CASES / "sweeps" / "moslv_mismatch.lib")
    threshold, factor = sweeps.pair_sigmas(kit, "nmos", 40, 0.5)
    # root 2 times 3.9 mV um over root 20 um2
    assert threshold == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(20), rel=1e-9)
    expected = math.sqrt(2) * math.sqrt((0.005 / math.sqrt(20)) ** 2 + (4e-3 / 40) ** 2 + (2e-3 / 0.5) ** 2)
    assert factor == pytest.approx(expected, rel=1e-9)
    # four times the area halves the threshold part
    assert sweeps.pair_sigmas(kit, "nmos", 80, 1.0)[0] == pytest.approx(threshold / 2, rel=1e-9)


def test_device_reads_the_schematic():
    assert sweeps.device("vigil_preamp", "M1") == {"kind": "nmos", "w": 40.0, "l": 0.5, "m": 1}
    assert sweeps.device("vigil_shift", "M7")["kind"] == "pmos"
    with pytest.raises(MeasureError):
        sweeps.device("vigil_preamp", "M99")


def test_budget_weights_follow_the_gains():
    kit = sweeps.kit_mismatch(CASES / "sweeps" / "moslv_mismatch.lib")
    rows = {row[0]: row for row in sweeps.budget_rows(kit, PARAMS, 0.004, 0.27)}
    main_threshold = sweeps.pair_sigmas(kit, "nmos", 40, 0.5)[0]
    assert rows["main pair"][2] == pytest.approx(main_threshold / 0.85, rel=1e-9)
    # the latch input pair is divided by the whole front end, 0.85 * 4
    latch = sweeps.pair_sigmas(kit, "nmos", 4, 0.13)[0]
    assert rows["latch input pair"][2] == pytest.approx(latch / 3.4, rel=1e-9)
    assert rows["preamp loads"][3] == pytest.approx(math.sqrt(2) * 0.004 * 0.27 / 3.4, rel=1e-9)
    doubled = dict(PARAMS, preamp_gain=8.0)
    rows_doubled = {row[0]: row for row in sweeps.budget_rows(kit, doubled, 0.004, 0.27)}
    assert rows_doubled["latch input pair"][2] == pytest.approx(latch / 6.8, rel=1e-9)
    total = sweeps.budget_total(list(rows.values()))
    assert 2e-3 < total < 6e-3


def test_sigma_interval_brackets_the_estimate():
    low, high = sweeps.sigma_interval(5.02e-3, 8)
    # chi-square quantiles of 7 degrees of freedom: 1.690 and 16.013
    assert low == pytest.approx(5.02e-3 * math.sqrt(7 / 16.013), rel=0.01)
    assert high == pytest.approx(5.02e-3 * math.sqrt(7 / 1.690), rel=0.02)


# draws and DNL

def test_draws_are_seeded_and_scaled():
    offsets, weights = sweeps.draws(20000, 3, 2e-3, 1e-3)
    again, _ = sweeps.draws(20000, 3, 2e-3, 1e-3)
    assert np.array_equal(offsets, again)
    assert offsets.mean() == pytest.approx(1e-3, abs=1e-4)
    assert offsets.std() == pytest.approx(2e-3, rel=0.03)
    relative = weights / 2.0 ** np.arange(7) - 1
    assert relative[:, 0].std() == pytest.approx(0.0085, rel=0.05)
    assert relative[:, 6].std() == pytest.approx(0.0085 / 8, rel=0.05)
    with pytest.raises(MeasureError):
        sweeps.draws(0, 3, 2e-3, 0.0)


def test_dnl_known_answer():
    ideal = sweeps.dnl([1, 2, 4, 8, 16, 32, 64])
    assert ideal.shape == (1, 127) and np.allclose(ideal, 0)
    # bit 6 one unit heavy: full scale 128, LSB 128/127, the carry step 2 units
    heavy = sweeps.dnl([1, 2, 4, 8, 16, 32, 65])[0]
    assert heavy[63] == pytest.approx(2 * 127 / 128 - 1)
    assert heavy[62] == pytest.approx(127 / 128 - 1)
    with pytest.raises(MeasureError):
        sweeps.dnl([1, 2, 4])
    with pytest.raises(MeasureError):
        sweeps.dnl([0, 0, 0, 0, 0, 0, 0])


def test_worst_keeps_the_sign_in_either_order():
    assert list(sweeps.worst([[0.1, -0.3, 0.2]])) == [-0.3]
    assert list(sweeps.worst([[0.2, 0.1, -0.3]])) == [-0.3]
    assert list(sweeps.worst([[-0.1, 0.3], [0.3, -0.1]])) == [0.3, 0.3]


# sweep results

def test_read_results(tmp_path):
    table = sweeps.read_results(CASES / "sweeps" / "results.txt", 3)
    assert list(table["mag_noisy"]) == [16, 2, 40]
    # TRIM_S high raises the trip point, so it is the positive code
    assert list(sweeps.signed(table["sign_noisy"], table["mag_noisy"])) == [-16, -2, 40]


@pytest.mark.parametrize("change", ["short", "count", "garbled", "order"])
def test_read_results_rejects(tmp_path, change):
    lines = (CASES / "sweeps" / "results.txt").read_text().splitlines()
    count = 3
    if change == "short":
        lines[1] = " ".join(lines[1].split()[:8])
    elif change == "count":
        count = 4
    elif change == "garbled":
        lines[2] = lines[2].replace("155", "x55", 1)
    else:
        lines[1], lines[2] = lines[2], lines[1]
    path = tmp_path / "results.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sweeps.read_results(path, count)


def test_calibration_figures_count_codes_off_and_limits():
    weights = np.tile(2.0 ** np.arange(7), (3, 1))
    offsets = np.array([-5e-3, 1e-3, 12e-3])
    table = {"sign_clean": np.array([1, 0, 0]), "mag_clean": np.array([17, 3, 42]),
             "sign_noisy": np.array([1, 0, 0]), "mag_noisy": np.array([18, 3, 40]),
             "cycles_clean": np.array([155, 155, 155]), "cycles_noisy": np.array([155, 155, 170])}
    table["trip_noisy"] = np.array([o + sweeps.trim_voltage(PARAMS, s, m) for o, s, m in
                                    zip(offsets, table["sign_noisy"], table["mag_noisy"])])
    table["trip_clean"] = table["trip_noisy"]
    figures = sweeps.calibration_figures(PARAMS, offsets, weights, table)
    assert list(figures["code_off"]) == [1, 0, 2]
    assert figures["unfinished"] == 1
    assert figures["over_limit"] == int(np.count_nonzero(np.abs(table["trip_noisy"]) > 0.5e-3))

    # a model whose trip points disagree with the transfer here must not pass
    table["trip_noisy"] = -table["trip_noisy"]
    with pytest.raises(MeasureError):
        sweeps.calibration_figures(PARAMS, offsets, weights, table)


def test_half_unit_moves_towards_the_code_side():
    offset = np.array([-1e-3])
    weights = np.array([2.0 ** np.arange(7)])
    plain = sweeps.half_unit_residual(PARAMS, offset, weights, [1], [3], half=0.0)[0]
    half = sweeps.half_unit_residual(PARAMS, offset, weights, [1], [3])[0]
    assert half - plain == pytest.approx(0.485 * 0.5 / 0.85 * 0.481e-3, rel=1e-3)
    low = sweeps.half_unit_residual(PARAMS, -offset, weights, [0], [3])[0]
    assert low == pytest.approx(-half, rel=1e-9)


def test_find_params_needs_one_file_a_corner(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError):
        sweeps.find_params(tmp_path, "tt")
    (folder / "model_params.txt").write_text("vos_v 0\n")
    assert sweeps.find_params(tmp_path, "tt") == folder / "model_params.txt"
    (folder / "sub").mkdir()
    (folder / "sub" / "model_params_2.txt").write_text("vos_v 0\n")
    with pytest.raises(MeasureError):
        sweeps.find_params(tmp_path, "tt")
