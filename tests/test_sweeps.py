"""Tests for vigil.sweeps: parameter files, budget, draws, DNL, the testbench and its results."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vigil import rtl, sweeps  # noqa: E402
from vigil.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMS = sweeps.read_params(CASES / "logic" / "typical_params.txt")


# parameter files

def test_read_params_takes_every_model_name():
    assert len(PARAMS) == 20
    assert PARAMS["dac_weight_half"] == pytest.approx(0.485)
    assert PARAMS["gm_ratio"] == pytest.approx(-0.5)


def test_read_params_skips_notes(tmp_path):
    noted = tmp_path / "noted.params"
    text = (CASES / "logic" / "typical_params.txt").read_text()
    noted.write_text("# from the model bench\n" + text.replace("vc_v 0.12", "vc_v 0.12   # tt"))
    assert sweeps.read_params(noted) == PARAMS


@pytest.mark.parametrize("change", ["missing file", "garbled value", "missing name", "unknown name",
                                    "repeated name", "not finite", "empty"])
def test_read_params_rejects(tmp_path, change):
    text = (CASES / "logic" / "typical_params.txt").read_text()
    if change == "garbled value":
        text = text.replace("vos_v 0", "vos_v zero")
    elif change == "missing name":
        text = text.replace("dac_weight_half 0.485\n", "")
    elif change == "unknown name":
        text += "dac_weight_7 128\n"
    elif change == "repeated name":
        text += "noise_v 0.2e-3\n"
    elif change == "not finite":
        text = text.replace("vc_v 0.12", "vc_v nan")
    elif change == "empty":
        text = "# nothing here\n"
    path = tmp_path / "params.txt"
    if change != "missing file":
        path.write_text(text)
    with pytest.raises(MeasureError):
        sweeps.read_params(path)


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
    # eight instances of 5 um: the width error of each is eight times larger and averages over eight
    units = sweeps.pair_sigmas(kit, "nmos", 40, 0.5, units=8)
    assert units[0] == threshold
    expected = math.sqrt(2) * math.sqrt((0.005 / math.sqrt(20)) ** 2 + (0.004 * 8 / 40) ** 2 / 8
                                        + (0.002 / 0.5) ** 2 / 8)
    assert units[1] == pytest.approx(expected, rel=1e-9)


def test_device_reads_the_schematic():
    assert sweeps.device("vigil_preamp", "M1") == {"kind": "nmos", "w": 40.0, "l": 0.5, "ng": 8, "m": 1}
    assert sweeps.device("vigil_shift", "M7")["kind"] == "pmos"
    with pytest.raises(MeasureError):
        sweeps.device("vigil_preamp", "M99")


def figure(current, gm_id, gate):
    return {"current": current, "gm_id": gm_id, "relative": gate * gm_id, "gate": gate}


FIGURES = {
    "followers": figure(90e-6, 15.0, 1.2e-3),
    "follower current sources": figure(90e-6, 12.0, 0.8e-3),
    "main pair": figure(100e-6, 16.0, 1.3e-3),
    "auxiliary pair": figure(50e-6, 16.0, 1.7e-3),
    "bleed sources": figure(110e-6, 10.0, 0.4e-3),
    "latch input pair": figure(130e-6, 8.0, 7.7e-3),
    "latch NMOS cross pair": figure(50e-6, 9.0, 11e-3),
    "latch PMOS cross pair": figure(45e-6, 7.0, 7.5e-3),
}


LATCH = {"latch input pair": 0.3, "latch NMOS cross pair": -0.1, "latch PMOS cross pair": 0.05}


def test_budget_weights_follow_the_gains():
    kit = sweeps.kit_mismatch(CASES / "sweeps" / "moslv_mismatch.lib")
    rows = {row[0]: row for row in sweeps.budget_rows(kit, PARAMS, FIGURES, 0.004, 0.27, LATCH)}
    assert rows["followers"][-1] == pytest.approx(1.2e-3, rel=1e-9)
    # a current source's error over the follower's gm: 0.8 mV x 12 / 15
    assert rows["follower current sources"][-1] == pytest.approx(0.8e-3 * 12 / 15, rel=1e-9)
    assert rows["main pair"][-1] == pytest.approx(1.3e-3 / 0.85, rel=1e-9)
    assert rows["auxiliary pair"][-1] == pytest.approx(1.7e-3 * 0.5 / 0.85, rel=1e-9)
    # bleed current error 0.4 mV x 10 x 110 uA over the main gm of 16 x 100 uA, then the follower
    assert rows["bleed sources"][-1] == pytest.approx(0.4e-3 * 10 * 110 / (16 * 100 * 0.85), rel=1e-9)
    # the latch pairs take their simulated weights whatever the sign, the loads the settled 0.85 * 4
    assert rows["latch input pair"][-1] == pytest.approx(7.7e-3 * 0.3, rel=1e-9)
    assert rows["latch NMOS cross pair"][-1] == pytest.approx(11e-3 * 0.1, rel=1e-9)
    assert rows["latch PMOS cross pair"][-1] == pytest.approx(7.5e-3 * 0.05, rel=1e-9)
    assert rows["preamp loads"][-1] == pytest.approx(math.sqrt(2) * 0.004 * 0.27 / 3.4, rel=1e-9)
    # the Pelgrom reading of the main pair at its gm/Id of 16
    threshold, factor = sweeps.pair_sigmas(kit, "nmos", 40, 0.5)
    assert rows["main pair"][4] == pytest.approx(math.hypot(threshold, factor / 16), rel=1e-9)
    doubled = dict(PARAMS, preamp_gain=8.0)
    rows_doubled = {row[0]: row for row in sweeps.budget_rows(kit, doubled, FIGURES, 0.004, 0.27, LATCH)}
    assert rows_doubled["latch input pair"][-1] == pytest.approx(7.7e-3 * 0.3, rel=1e-9)
    assert rows_doubled["preamp loads"][-1] == pytest.approx(math.sqrt(2) * 0.004 * 0.27 / 6.8, rel=1e-9)
    doubled_latch = {label: 2 * weight for label, weight in LATCH.items()}
    rows_latch = {row[0]: row for row in sweeps.budget_rows(kit, PARAMS, FIGURES, 0.004, 0.27, doubled_latch)}
    assert rows_latch["latch NMOS cross pair"][-1] == pytest.approx(2 * rows["latch NMOS cross pair"][-1], rel=1e-9)
    assert rows_latch["main pair"][-1] == pytest.approx(rows["main pair"][-1], rel=1e-9)
    # a device drawn as units keeps its threshold term and averages its width and length errors
    split = {row[0]: row for row in sweeps.budget_rows(kit, PARAMS, FIGURES, 0.004, 0.27, LATCH,
                                                       units={"main pair": 8})}
    assert split["main pair"][-1] == rows["main pair"][-1]
    assert split["main pair"][4] < rows["main pair"][4]
    assert "drawn as 8" in split["main pair"][1]
    total = sweeps.budget_total(list(rows.values()))
    assert total == pytest.approx(math.sqrt(sum(row[-1] ** 2 for row in rows.values())), rel=1e-12)
    assert 2e-3 < total < 6e-3
    assert sweeps.pelgrom_total(list(rows.values())) > 0


def test_budget_rows_need_every_pair():
    kit = sweeps.kit_mismatch(CASES / "sweeps" / "moslv_mismatch.lib")
    for label in ("main pair", "latch PMOS cross pair"):
        short = {key: value for key, value in FIGURES.items() if key != label}
        with pytest.raises(MeasureError):
            sweeps.budget_rows(kit, PARAMS, short, 0.004, 0.27, LATCH)
    for label in LATCH:
        with pytest.raises(MeasureError):
            sweeps.budget_rows(kit, PARAMS, FIGURES, 0.004, 0.27, {key: 0.1 for key in LATCH if key != label})


# kit runs of the pairs

OUTPUT = """Circuit: pairs
v(shp) = 7.724224691e-01
v(xcore.x1.net3) = 3.894238725e-01
i(vmp0n) = 1.000000000e-04
i(vmp0t) = -1.015113065e-04
"""


def test_printed_reads_each_value_once():
    assert sweeps.printed(OUTPUT, "v", ["shp", "xcore.x1.net3"]) == {
        "shp": pytest.approx(0.7724224691), "xcore.x1.net3": pytest.approx(0.3894238725)}
    assert sweeps.printed(OUTPUT, "i", ["vmp0t"])["vmp0t"] == pytest.approx(-1.015113065e-4)


@pytest.mark.parametrize("text, names", [
    (OUTPUT, ["shp", "dacp"]),                                       # missing
    (OUTPUT + "v(shp) = 7.7e-01\n", ["shp"]),                       # twice
    (OUTPUT.replace("7.724224691e-01", "7.72x"), ["shp"]),           # garbled
    (OUTPUT.replace("7.724224691e-01", "nan"), ["shp"]),             # not finite
    ("", ["shp"]),
])
def test_printed_rejects(text, names):
    with pytest.raises(MeasureError):
        sweeps.printed(text, "v", names)


def synthetic_currents(pairs, count, nominal, gm_id, spread, seed=1):
    """Currents that a pair deck would print: a and b differ by a known relative sigma."""
    generator = np.random.default_rng(seed)
    currents = {}
    for index in range(len(pairs)):
        currents[f"vmp{index}n"] = nominal
        currents[f"vmp{index}t"] = -nominal * math.exp(gm_id * sweeps.GATE_STEP)
        half = spread / 2 * generator.standard_normal(count)
        for copy in range(count):
            currents[f"vmp{index}_{copy}a"] = nominal * (1 + half[copy])
            currents[f"vmp{index}_{copy}b"] = nominal * (1 - half[copy])
    return currents


def test_pair_figures_known_answer():
    pairs = sweeps.PAIRS[:2]
    currents = synthetic_currents(pairs, 4000, 90e-6, 15.0, 0.02)
    figures = sweeps.pair_figures(currents, pairs, 4000)
    main = figures["followers"]
    assert main["current"] == pytest.approx(90e-6)
    assert main["gm_id"] == pytest.approx(15.0, rel=1e-9)
    # a and b of 1 +/- x / 2 differ by x over their mean, so the sigma is the drawn 2 %
    assert main["relative"] == pytest.approx(0.02, rel=0.05)
    assert main["gate"] == pytest.approx(main["relative"] / 15.0, rel=1e-12)


def test_pair_figures_reject_bad_runs():
    pairs = sweeps.PAIRS[:1]
    currents = synthetic_currents(pairs, 10, 90e-6, 15.0, 0.02)
    flat = dict(currents, vmp0t=90e-6)
    with pytest.raises(MeasureError):
        sweeps.pair_figures(flat, pairs, 10)
    missing = {key: value for key, value in currents.items() if key != "vmp0_3b"}
    with pytest.raises(KeyError):
        sweeps.pair_figures(missing, pairs, 10)


def test_pair_deck_holds_every_device_at_its_terminals():
    voltages = {node: 0.5 for node in sweeps.operating_nodes()}
    voltages.update({"vdda": 1.2, "shp": 0.77, "xshift.net1": 0.3})
    text, names = sweeps.pair_deck(sweeps.PAIRS, voltages, count=3, seed=9)
    assert ".options seed=9" in text and "mos_tt_mismatch" in text
    assert len(names) == len(sweeps.PAIRS) * (2 + 2 * 3)
    assert text.count("mm_ok=0") == 2 * len(sweeps.PAIRS)
    # the followers: drain at ground, gate at 0.3 V, source and n-well at 0.77 V, and the
    # PMOS gate step goes down, towards more current
    assert "vd0 d0 0 0\n" in text and "vg0 g0 0 0.3\n" in text and "vt0 t0 0 0.299\n" in text
    assert "vs0 s0 0 0.77\n" in text and "vb0 b0 0 0.77\n" in text
    assert "xp0_2b mp0_2b g0 s0 b0 sg13_lv_pmos w=40u l=0.2u ng=8 m=1\n" in text
    # the main pair steps its gate up
    assert "vt2 t2 0 0.771\n" in text
    with pytest.raises(KeyError):
        sweeps.pair_deck(sweeps.PAIRS, {"shp": 0.77}, count=3)


def test_operating_nodes_are_the_named_terminals():
    nodes = sweeps.operating_nodes()
    assert "xcore.x1.net3" in nodes and "xshift.net1" in nodes and "0" not in nodes
    assert len(nodes) == len(set(nodes))


def test_core_of_run(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError):
        sweeps.core_of_run(tmp_path)
    (folder / "cells.spice").write_text("* The cells of bench model\n* vigil_shift\n* vigil_core\n")
    assert sweeps.core_of_run(tmp_path) == "schematic"
    other = tmp_path / "spec" / "model" / "slow"
    other.mkdir()
    (other / "cells.spice").write_text("* The cells of bench model\n* vigil_core, extracted by Magic\n")
    with pytest.raises(MeasureError):
        sweeps.core_of_run(tmp_path)
    (folder / "cells.spice").write_text((other / "cells.spice").read_text())
    assert sweeps.core_of_run(tmp_path) == "extracted"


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

def test_read_results():
    table = sweeps.read_results(CASES / "sweeps" / "results.txt", 3)
    assert list(table["mag_noisy"]) == [16, 0, 40]
    assert table["residual_noisy"][0] == pytest.approx(-1.431263905e-4)
    assert table["search_noisy"][2] == pytest.approx(-1e-4)


@pytest.mark.parametrize("change", ["short", "count", "garbled", "order", "nan", "missing"])
def test_read_results_rejects(tmp_path, change):
    lines = (CASES / "sweeps" / "results.txt").read_text().splitlines()
    count = 3
    if change == "short":
        lines[1] = " ".join(lines[1].split()[:9])
    elif change == "count":
        count = 4
    elif change == "garbled":
        lines[2] = lines[2].replace("155", "x55", 1)
    elif change == "order":
        lines[1], lines[2] = lines[2], lines[1]
    elif change == "nan":
        lines[3] = lines[3].replace("3.648912231e-05", "nan", 1)
    path = tmp_path / "results.txt"
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sweeps.read_results(path, count)


def test_code_index_puts_zero_codes_a_step_apart():
    # TRIM_S high raises the trip point, so it is the positive side
    assert list(sweeps.code_index([1, 1, 0, 0], [3, 0, 0, 2])) == [3, 0, -1, -3]


LOG = "trim_range_v = 3.3e-02 -3.3e-02\nhalf_unit = 4.850000000e-01\nsweep done\n"


def test_read_log():
    assert sweeps.read_log(LOG, 0.485) == (pytest.approx(0.033), pytest.approx(-0.033))


@pytest.mark.parametrize("text, half", [
    (LOG, 0.97),                                         # another half unit than the file's
    (LOG.replace("half_unit = 4.850000000e-01\n", ""), 0.485),
    (LOG + "trim_range_v = 3.3e-02 -3.3e-02\n", 0.485),  # printed twice
    (LOG.replace("3.3e-02 -3.3e-02", "-3.3e-02 3.3e-02"), 0.485),
    (LOG.replace("3.3e-02 -3.3e-02", "3.3e-02 x"), 0.485),
])
def test_read_log_rejects(text, half):
    with pytest.raises(MeasureError):
        sweeps.read_log(text, half)


def test_calibration_figures_count_codes_off_and_limits():
    table = {"sign_clean": np.array([1, 0, 0, 1]), "mag_clean": np.array([17, 3, 42, 127]),
             "sign_noisy": np.array([1, 0, 1, 1]), "mag_noisy": np.array([18, 3, 0, 127]),
             "cycles_clean": np.array([155, 155, 155, 155]), "cycles_noisy": np.array([155, 155, 170, -1]),
             "residual_clean": np.array([1e-4, -2e-4, 0.6e-3, -6e-3]),
             "residual_noisy": np.array([-0.7e-3, -2e-4, 0.1e-3, -6e-3]),
             "search_noisy": np.array([-0.8e-3, -1e-4, 0.2e-3, -6.1e-3])}
    offsets = np.array([-5e-3, 1e-3, 12e-3, -40e-3])
    figures = sweeps.calibration_figures(table, offsets, (33e-3, -33e-3))
    # -42 is index -43 and +0 is index 0
    assert list(figures["code_off"]) == [1, 0, 43, 0]
    assert list(figures["unfinished"]) == [2, 3]
    assert list(figures["over_limit"]) == [0, 3]
    assert figures["over_limit_clean"] == 2
    assert figures["over_limit_search"] == 2
    assert figures["full_scale"] == 1
    # only -40 mV lies beyond +/-33 mV, and an uneven range must be read the right way round
    assert list(figures["beyond"]) == [False, False, False, True]
    uneven = sweeps.calibration_figures(table, offsets, (50e-3, -10e-3))
    assert list(uneven["beyond"]) == [False, False, True, False]


def test_find_params_needs_one_file_a_corner(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError):
        sweeps.find_params(tmp_path, "tt")
    (folder / "model_params.txt").write_text("vos_v 0\n")
    with pytest.raises(MeasureError):
        sweeps.find_params(tmp_path, "tt")
    (folder / "vigil_comp_model.params").write_text("vos_v 0\n")
    assert sweeps.find_params(tmp_path, "tt") == folder / "vigil_comp_model.params"
    (folder / "sub").mkdir()
    (folder / "sub" / "vigil_comp_model.params").write_text("vos_v 0\n")
    with pytest.raises(MeasureError):
        sweeps.find_params(tmp_path, "tt")


def test_main_fails_without_the_model_run(tmp_path):
    out = tmp_path / "calibration.md"
    status = sweeps.main(["calibration", "--model-run", str(tmp_path / "none"), "--draws", "3",
                          "--work", str(tmp_path / "work"), "--out", str(out)])
    assert status == 1 and not out.exists()


# the testbench on the typical figures

def typical_trim(units):
    """The typical figures' trim at the input: 0.5 / 0.85 of 0.12 V tanh(0.481 mV x units / 0.12 V)."""
    return 0.5 / 0.85 * 0.12 * math.tanh(units * 0.481e-3 / 0.12)


def test_testbench_residual_includes_the_half_unit(tmp_path):
    # without noise the noisy search repeats the clean one, and its search-state trip is known
    quiet = tmp_path / "quiet.params"
    quiet.write_text((CASES / "logic" / "typical_params.txt").read_text().replace("noise_v 0.18e-3", "noise_v 0"))
    offsets = np.array([-1e-3, 1e-3, 0.1e-3])
    weights = np.tile(2.0 ** np.arange(7), (3, 1))
    prepared = {"case": {"path": quiet, "params": sweeps.read_params(quiet), "offsets": offsets, "weights": weights}}
    sweeps.run_testbench(prepared, tmp_path, jobs=1)
    entry = prepared["case"]
    assert entry["trim_range"] == (pytest.approx(typical_trim(127), rel=1e-6),
                                   pytest.approx(-typical_trim(127), rel=1e-6))
    results = entry["results"]

    # -1 mV needs about +3.5 units of 0.283 mV, so the search stops at +3
    assert list(results["sign_clean"][:2]) == [1, 0]
    assert list(results["mag_clean"][:2]) == [3, 3]
    assert results["search_noisy"][0] == pytest.approx(-1e-3 + typical_trim(3), rel=1e-6)
    assert results["residual_clean"][0] == pytest.approx(-1e-3 + typical_trim(3.485), rel=1e-6)
    assert results["residual_clean"][1] == pytest.approx(1e-3 - typical_trim(3.485), rel=1e-6)

    # 0.1 mV lies within half a step of zero: the search ends on -0, and the half
    # unit takes the trip point to 0.1 mV less 0.485 of a unit
    assert (results["sign_clean"][2], results["mag_clean"][2]) == (0, 0)
    assert results["residual_clean"][2] == pytest.approx(0.1e-3 - typical_trim(0.485), rel=1e-6)
    assert np.array_equal(results["residual_noisy"], results["residual_clean"])
    assert list(results["cycles_clean"]) == [155, 155, 155]


def test_testbench_rejects_a_garbled_draw(tmp_path):
    program = rtl.build([sweeps.TESTBENCH, ROOT / "rtl/vigil_cal.sv", sweeps.MODEL], "vigil_cal_sweep_tb",
                        tmp_path / "sweep.vvp", tmp_path)
    draws = tmp_path / "draws.txt"
    draws.write_text("0 -1e-3 1 2 4 8 16 32 64\n1 -1e-3 1 2 x 8 16 32 64\n")
    with pytest.raises(rtl.RtlError):
        rtl.simulate(program, tmp_path, [f"+sweep_params={CASES / 'logic' / 'typical_params.txt'}",
                                         f"+sweep_draws={draws}", f"+sweep_out={tmp_path / 'out.txt'}",
                                         "+sweep_seed=1"])


def test_offset_report_gives_every_corner(monkeypatch, tmp_path):
    kit = sweeps.kit_mismatch(CASES / "sweeps" / "moslv_mismatch.lib")
    prepared = {}
    for corner, scale in (("tt", 1.0), ("fast", 2.0)):
        latch = {label: weight * scale for label, weight in LATCH.items()}
        rows = sweeps.budget_rows(kit, PARAMS, FIGURES, 0.004, 0.27, latch)
        prepared[corner] = {"path": tmp_path / "p", "params": PARAMS, "rows": rows,
                            "sigma": sweeps.budget_total(rows), "offsets": np.zeros(4), "weights": None,
                            "trim_range": (0.03, -0.03), "units": {"main pair": 8}, "latch": latch,
                            "conditions": dict(sweeps.TYPICAL), "load_sigma": 0.004, "load_drop": 0.27,
                            "voltages": {"shp": 0.772 * scale}}
    arguments = type("Arguments", (), {"case": str(CASES / "logic" / "typical_params.txt"), "draws": 4,
                                       "work": str(tmp_path), "argv": [], "sweep": "offset"})()
    monkeypatch.setattr(sweeps, "revision", lambda: "commit test")
    text = sweeps.offset_report(arguments, prepared, {"kit": kit})
    assert "## Budget at tt" in text and "## Budget at fast" in text
    assert "| shp | 0.7720 | 1.5440 |" in text
    assert "| tt | +0.3000 | -0.1000 | +0.0500 | 0.2941 |" in text
    assert "| fast | +0.6000 | -0.2000 | +0.1000 | 0.2941 |" in text
    assert "| main pair | 8 |" in text
    assert "latch_pair_weight" not in text
    assert f"| total | root sum of squares | | | | | | {prepared['fast']['sigma'] * 1e3:.2f} |" in text


# the drawn core

CORE = """* vigil_core, extracted
.subckt vigil_core SHP SHN DACP DACN CLK OUTP OUTN IB_PRE IB_AUX VDDA VSSA
X0 x1_net1 SHP x1_net3 VSSA sg13_lv_nmos w=20u l=0.5u
X1 x1_net3 SHN x1_net2 VSSA sg13_lv_nmos w=20u l=0.5u
X2 x1_net3 SHP x1_net1 VSSA sg13_lv_nmos w=20u l=0.5u
X3 x1_net2 SHN x1_net3 VSSA sg13_lv_nmos w=20u l=0.5u
X4 pren DACP x1_net4 VSSA sg13_lv_nmos w=20u l=0.5u
X5 prep DACN x1_net4 VSSA sg13_lv_nmos w=20u l=0.5u
X6 pren DACN pren VSSA sg13_lv_nmos w=5u l=0.5u
X7 VDDA bias_bleed pren VDDA sg13_lv_pmos w=37.5u l=1u
X8 prep bias_bleed VDDA VDDA sg13_lv_pmos w=37.5u l=1u
X9 bias_bleed bias_bleed VDDA VDDA sg13_lv_pmos w=7.5u l=1u
X10 x2_net1 prep x2_net3 VSSA sg13_lv_nmos w=2u l=0.13u
X11 x2_net3 prep x2_net1 VSSA sg13_lv_nmos w=2u l=0.13u
X12 x2_net2 pren x2_net3 VSSA sg13_lv_nmos w=2u l=0.13u
X13 x2_net3 pren x2_net2 VSSA sg13_lv_nmos w=2u l=0.13u
X14 xp xn x2_net1 VSSA sg13_lv_nmos w=1u l=0.13u
X15 x2_net1 xn xp VSSA sg13_lv_nmos w=1u l=0.13u
X16 xn xp x2_net2 VSSA sg13_lv_nmos w=1u l=0.13u
X17 x2_net2 xp xn VSSA sg13_lv_nmos w=1u l=0.13u
X18 xp xn VDDA VDDA sg13_lv_pmos w=2u l=0.13u
X19 VDDA xp xn VDDA sg13_lv_pmos w=2u l=0.13u
X20 VDDA xn x2_sn VDDA sg13_lv_pmos w=1u l=0.13u
X21 x2_sp xp VDDA VDDA sg13_lv_pmos w=1u l=0.13u
.ends
"""


def test_drawn_units_count_the_instances_of_each_side():
    units = sweeps.drawn_units(CORE)
    assert units == {"main pair": 2, "auxiliary pair": 1, "bleed sources": 1, "latch input pair": 2,
                     "latch NMOS cross pair": 2, "latch PMOS cross pair": 1}


@pytest.mark.parametrize("change", [("X3 x1_net2 SHN", "X3 x1_net2 SHP"), ("w=37.5u l=1u\nX8", "w=35u l=1u\nX8"),
                                    ("X0 x1_net1 SHP x1_net3 VSSA sg13_lv_nmos w=20u",
                                     "X0 x1_net1 SHP x1_net3 VSSA sg13_lv_nmos w=10u"),
                                    (".subckt vigil_core", ".subckt vigil_other")])
def test_drawn_units_reject_unequal_or_missing_sides(change):
    with pytest.raises(MeasureError):
        sweeps.drawn_units(CORE.replace(*change))


def test_gate_sources_move_one_pair_apart():
    text = sweeps.with_gate_sources(CORE, "latch NMOS cross pair")
    lines = text.splitlines()
    assert "X14 xp sense_a x2_net1 VSSA sg13_lv_nmos w=1u l=0.13u" in lines
    assert "X15 x2_net1 sense_a xp VSSA sg13_lv_nmos w=1u l=0.13u" in lines
    assert "X16 xn sense_b x2_net2 VSSA sg13_lv_nmos w=1u l=0.13u" in lines
    # the PMOS of the cross pair and the SR stage keep their gates
    assert "X18 xp xn VDDA VDDA sg13_lv_pmos w=2u l=0.13u" in lines
    assert "X20 VDDA xn x2_sn VDDA sg13_lv_pmos w=1u l=0.13u" in lines
    assert lines[-3:] == ["vsense_a sense_a xn dc {latch_sense/2}", "vsense_b sense_b xp dc {-latch_sense/2}",
                          ".ends"]
    assert text.count(" sense_") == 6


def test_corner_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast\n.lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerMOShv.lib mos_ff\n"
                      ".lib /kit/cornerRES.lib res_bcs\n.lib /kit/cornerCAP.lib cap_bcs_mismatch\n"
                      ".temp 85\n.param vdd=1.32\n.param vddd=1.32\n")
    assert sweeps.corner_conditions(header) == {"mos": "ff", "res": "bcs", "cap": "bcs", "temp": 85.0, "vdd": 1.32}
    header.write_text(header.read_text().replace(".temp 85\n", ""))
    with pytest.raises(MeasureError):
        sweeps.corner_conditions(header)
    with pytest.raises(MeasureError):
        sweeps.corner_conditions(tmp_path / "none.spice")


def test_pair_deck_at_a_corner_places_the_drawn_units():
    voltages = {node: 0.5 for node in sweeps.operating_nodes()}
    voltages.update({"vdda": 1.32, "shp": 0.8, "xshift.net1": 0.3})
    conditions = {"mos": "ff", "res": "bcs", "cap": "bcs", "temp": 85.0, "vdd": 1.32}
    text, names = sweeps.pair_deck(sweeps.PAIRS, voltages, count=2, seed=9, conditions=conditions,
                                   units={"main pair": 8})
    assert ".lib cornerMOSlv.lib mos_ff_mismatch\n.temp 85\n" in text
    assert len(names) == len(sweeps.PAIRS) * (2 + 2 * 2)
    assert "xp2_1a_7 mp2_1a g2 s2 b2 sg13_lv_nmos w=5u l=0.5u ng=1 m=1\n" in text
    assert "xp2_1a_8 " not in text and text.count("vmp2_1a ") == 1
    # the latch PMOS cross pair sits 0.65 V below the corner's supply
    index = [label for label, *_ in sweeps.PAIRS].index("latch PMOS cross pair")
    assert f"vg{index} g{index} 0 0.67\n" in text and f"vs{index} s{index} 0 1.32\n" in text


def test_make_command_of_the_dnl_sweep_needs_no_model_run():
    import argparse
    arguments = argparse.Namespace(case=None, draws=10000, sweep="dnl")
    assert sweeps.make_command(arguments) == "make sweeps"
    arguments.draws = 500
    assert sweeps.make_command(arguments) == "make sweeps SWEEP_DRAWS=500"
