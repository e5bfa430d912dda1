"""Tests for the latch trip script's netlist editing and parsing."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import latch_trip  # noqa: E402
from vigil import measure  # noqa: E402

CELLS = """* extracted
.subckt vigil_core SHP SHN DACP DACN CLK OUTP OUTN IB_PRE IB_AUX VDDA VSSA
X0 x2_net3 prep x2_net1 VSSA sg13_lv_nmos ad=0.68p w=2u l=0.13u pre_layout=0
X1 x2_net3 pren x2_net2 VSSA sg13_lv_nmos ad=0.68p w=2u l=0.13u pre_layout=0
X2 x2_net3 pren x2_net2 VSSA sg13_lv_nmos ad=0.68p w=2u l=0.13u pre_layout=0
X3 prep x2_eqn pren VDDA sg13_lv_pmos w=8u l=0.13u pre_layout=0
X4 prep DACP prep VSSA sg13_lv_nmos w=5u l=0.5u pre_layout=0
X5 x2_net3 prep x2_net1 VSSA sg13_lv_nmos ad=0.68p w=2u l=0.13u pre_layout=0
C0 prep VSSA 1f
.ends vigil_core

.subckt vigil_shift INP INN VCM CAL SHP SHN IB_SHIFT VDDA VSSA
X0 a prep b VSSA sg13_lv_nmos w=2u l=0.13u
.ends vigil_shift
"""


def core_lines(text):
    return text[text.index(".subckt vigil_core"):text.index(".ends vigil_core")].splitlines()


def test_input_pair_gates_move_behind_the_sources():
    lines = core_lines(latch_trip.split_gates(CELLS))
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("X")}
    assert gates == {"X0": "latch_gate_p", "X1": "latch_gate_n", "X2": "latch_gate_n",
                     "X3": "x2_eqn", "X4": "DACP", "X5": "latch_gate_p"}
    assert "vlatch_gate_p latch_gate_p prep dc {latch_vin/2}" in lines
    assert "vlatch_gate_n latch_gate_n pren dc {-latch_vin/2}" in lines


def test_other_cells_are_left_alone():
    text = latch_trip.split_gates(CELLS)
    assert "X0 a prep b VSSA sg13_lv_nmos w=2u l=0.13u" in text
    assert text.count("vlatch_gate") == 2


def test_positive_value_raises_the_prep_side(tmp_path):
    # a stand-in device that copies its gate onto its drain through a VCVS
    stand_in = ".subckt sg13_lv_nmos d g s b w=1u l=1u ad=0 pre_layout=0\ne1 d 0 g 0 1\n.ends\n"
    core = latch_trip.split_gates(".subckt vigil_core prep pren gp gn\n"
                                  "X0 gp prep t 0 sg13_lv_nmos w=2u l=0.13u\n"
                                  "X1 gn pren t 0 sg13_lv_nmos w=2u l=0.13u\n"
                                  "rt t 0 1k\n.ends vigil_core\n")
    deck = tmp_path / "polarity.sp"
    deck.write_text(f"polarity\n.param latch_vin=10m\n{stand_in}{core}\n"
                    "vp p 0 0.5\nvn n 0 0.5\nx1 p n gp gn vigil_core\nrp gp 0 1meg\nrn gn 0 1meg\n"
                    ".control\nop\necho gates $&v(gp) $&v(gn)\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("gates ")]
    assert len(rows) == 1
    assert float(rows[0][0]) == pytest.approx(0.505, abs=1e-6)
    assert float(rows[0][1]) == pytest.approx(0.495, abs=1e-6)


def test_unequal_or_missing_pair_fails():
    with pytest.raises(measure.MeasureError):
        latch_trip.split_gates(CELLS.replace("X5 x2_net3 prep", "X5 x2_net3 other"))
    with pytest.raises(measure.MeasureError):
        latch_trip.split_gates(CELLS.replace("l=0.13u", "l=0.5u"))
    with pytest.raises(measure.MeasureError):
        latch_trip.split_gates(CELLS.replace(".subckt vigil_core", ".subckt vigil_other"))
    with pytest.raises(measure.MeasureError):
        latch_trip.split_gates(CELLS.replace(".ends vigil_core", "").replace(".ends vigil_shift", ""))
    with pytest.raises(measure.MeasureError):
        latch_trip.split_gates(CELLS + CELLS)


def test_supplies_from_the_header():
    header = "* slow\n.option seed=1\n.temp -40\n.param vdd=1.08\n.param vddd=1.1\n"
    assert latch_trip.corner_supplies(header) == (1.08, 1.1)
    assert latch_trip.corner_supplies(".param vdd=1.32\n") == (1.32, 1.32)
    with pytest.raises(measure.MeasureError):
        latch_trip.corner_supplies(".param vddd=1.2\n")
    with pytest.raises(ValueError):
        latch_trip.corner_supplies(".param vdd=high\n")


def test_offset_figure_from_the_bench_output():
    assert latch_trip.offset_figure("offset_mv = -4.2041\noffset_abs_mv = 4.2041\n") == -4.2041
    assert latch_trip.offset_figure("offset_mv = 0.125\n") == 0.125
    for log in ["", "offset_abs_mv = 4.2\n", "offset_mv = none\n", "offset_mv = 1\noffset_mv = 2\n"]:
        with pytest.raises(measure.MeasureError):
            latch_trip.offset_figure(log)


def test_run_without_corner_folders_fails(tmp_path):
    with pytest.raises(SystemExit):
        latch_trip.main(tmp_path)
