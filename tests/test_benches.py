"""Tests for the bench helpers that pick a run's stimulus, start and deck."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
import chain_stimulus  # noqa: E402
import decision  # noqa: E402
from vigil import bench  # noqa: E402


# chain stimulus

def test_stimulus_file_is_current():
    assert chain_stimulus.read() == chain_stimulus.cycles()


def test_stimulus_crosses_both_ways_and_recovers():
    table = chain_stimulus.cycles()
    kinds = [kind for _, kind in table]
    up = [value for value, kind in table if kind == "up"]
    down = [value for value, kind in table if kind == "down"]
    assert up == sorted(up) and down == sorted(down, reverse=True)
    assert up[0] < -0.5e-3 and up[-1] > 0.5e-3
    assert all(round(b - a, 9) == 0.1e-3 for a, b in zip(up, up[1:]))

    # every overload is followed by a small input, of the opposite sign and of the same sign
    for large in ("half_scale", "full_scale"):
        orders = {"opposite": 0, "same": 0}
        for index, kind in enumerate(kinds):
            if kind == large:
                value, after = table[index], table[index + 1]
                assert abs(after[0]) == pytest.approx(1.17e-3)
                if after[0] * value[0] < 0:
                    assert after[1] == f"{large}_recovery"
                    orders["opposite"] += 1
                else:
                    assert after[1] == f"{large}_recovery_same"
                    orders["same"] += 1
        assert orders == {"opposite": 4, "same": 4}
        after_positive = {table[index + 1][1] for index, kind in enumerate(kinds)
                          if kind == large and table[index][0] > 0}
        assert after_positive == {f"{large}_recovery", f"{large}_recovery_same"}
    assert max(abs(value) for value, kind in table if kind == "full_scale") == pytest.approx(0.6)
    assert kinds.count("fixed") == 16


def test_stimulus_file_edited_by_hand_fails(tmp_path):
    stale = tmp_path / "chain_stimulus.spice"
    stale.write_text(chain_stimulus.render().replace("0.300585", "0.300586", 1))
    with pytest.raises(ValueError):
        chain_stimulus.read(stale)
    with pytest.raises(OSError):
        chain_stimulus.read(tmp_path / "missing.spice")


def test_stimulus_sources_follow_the_table():
    text = chain_stimulus.render()
    positive = text[text.index("vsrcp"):text.index("vsrcn")]
    rows = [line.split() for line in positive.splitlines() if line.startswith("+ ") and len(line.split()) == 5]
    assert len(rows) == len(chain_stimulus.cycles())
    # the first change lands half a period after time 0, at a falling clock edge
    assert float(rows[0][1]) == pytest.approx(0.5 * chain_stimulus.PERIOD)
    assert float(rows[0][4]) == pytest.approx(0.3 - 0.8e-3 / 2)


# chain start

@pytest.mark.parametrize("seed, powerup", [(None, True), ("", True), ("1", True), ("2", False),
                                           ("4", False), ("10001", True), ("10003", False)])
def test_full_power_up_once_a_corner(seed, powerup):
    assert chain.full_power_up(seed) is powerup


def test_full_power_up_rejects_garbled_seed():
    with pytest.raises(ValueError):
        chain.full_power_up("sample")


@pytest.mark.parametrize("log, failed", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
     "Note: Source stepping completed\n", False),
    ("Warning: source stepping failed\nNote: Transient op started\n"
     "Note: Transient op finished successfully\n", True),
    ("Note: Transient op started\n", True),
])
def test_operating_point_fallback_is_found(log, failed):
    assert bool(chain.FALLBACK.search(log)) is failed


# committed decks

def test_deck_from_replaces_whole_lines(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param a=1\n.param ab=1\n.end\n")
    assert bench.deck_from(deck, [(".param a=1", ".param a=2")]) == "title\n.param a=2\n.param ab=1\n.end\n"


@pytest.mark.parametrize("text", ["title\n.param a=1\n.param a=1\n.end\n", "title\n.param a=10\n.end\n"])
def test_deck_from_needs_the_line_once(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(bench.SimulationError):
        bench.deck_from(deck, [(".param a=1", ".param a=2")])


def test_committed_decks_take_their_replacements(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = chain.deck(False)
    assert ".param powerup=0\n" in text and ".include /run/header.spice\n" in text
    assert ".include header.spice" not in text



# decision and core benches

def test_decision_deck_saves_both_outputs_in_its_column_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    saved = " ".join(f"v({name})" for name in decision.COLUMNS)
    assert f"wrdata decision.txt {saved}\n" in decision.deck(1e-3)
    assert f"wrdata decision.txt {saved}\n" in decision.deck(1e-3, search=True)
    assert "wrdata core.txt v(clk) v(outp) v(outn) v(inp) v(inn)\n" in (ROOT / "benches" / "core.sp").read_text()


def test_decision_and_core_search_the_same_span():
    text = (ROOT / "benches" / "core.sp").read_text()
    assert "let low = -60m\n" in text and "let high = 60m\n" in text
    assert decision.SPAN == pytest.approx(60e-3)


@pytest.mark.parametrize("trip", [-52.37e-3, -8.2e-3, 0.41e-3, 45.31e-3])
def test_decision_search_finds_a_far_trip_point_finely(trip):
    found = measure.bisect(lambda vin: int(vin > trip), -decision.SPAN, decision.SPAN, decision.STEPS)
    # no coarser than the earlier +/-10 mV search in 9 steps
    assert abs(found - trip) <= 20e-3 / 2 ** 9 / 2


@pytest.mark.parametrize("trip", [-61e-3, 61e-3])
def test_decision_search_outside_its_span_fails(trip):
    with pytest.raises(measure.MeasureError):
        measure.bisect(lambda vin: int(vin > trip), -decision.SPAN, decision.SPAN, decision.STEPS)


# d_cosim time reversals

REVERSED = "Error: time reversal (1.2495313e-05->1.249531173e-05) in Icarus Shim VPI!\n"


def test_short_reversals_are_counted_and_removed():
    log = "No. of Data Rows : 10\n" + REVERSED + REVERSED
    count, rest = bench.cosim_reversals(log)
    assert count == 2
    assert rest.strip() == "No. of Data Rows : 10"
    bench.check("chain", rest)
    assert bench.cosim_reversals("No. of Data Rows : 10\n") == (0, "No. of Data Rows : 10\n")


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.25e-05->1.2e-05) in Icarus Shim VPI!\n",
    "Error: time reversal (1.2e-05->1.25e-05) in Icarus Shim VPI!\n",
    "Error: time reversal (1.2e-05->garbled) in Icarus Shim VPI!\n",
])
def test_long_or_garbled_reversals_fail(line):
    with pytest.raises(bench.SimulationError):
        bench.cosim_reversals(line)


def test_other_errors_still_fail():
    _, rest = bench.cosim_reversals(REVERSED + "Error: unknown subckt: xdut\n")
    with pytest.raises(bench.SimulationError):
        bench.check("chain", rest)


# noise bench on the drawn core

import numpy as np  # noqa: E402
import noise  # noqa: E402
from vigil import measure  # noqa: E402
from vigil.measure import MeasureError  # noqa: E402

DRAWN = """* vigil_core, extracted by Magic
.subckt vigil_core SHP SHN DACP DACN CLK OUTP OUTN IB_PRE IB_AUX VDDA VSSA
X0 x1_net3 SHP x1_net1 VSSA sg13_lv_nmos ad=0.1p w=5u l=0.5u
X1 x1_net4 DACN prep VSSA sg13_lv_nmos w=5u l=0.5u
X2 prep DACP prep VSSA sg13_lv_nmos w=5u l=0.5u
X3 x2_net1 prep x2_tail VSSA sg13_lv_nmos w=2u l=0.13u
X4 VDDA clkb xp VDDA sg13_lv_pmos w=1u l=0.13u
X5 VDDA prep VSSA rppd l=26u w=1u
X6 x1_net1 SHN x1_net3 VSSA sg13_lv_nmos w=5u l=0.5u
.ends
"""
SCHEMATIC = """.subckt vigil_core SHP SHN
x1 SHP SHN vigil_preamp
.ends
.subckt vigil_preamp SHP SHN
XM1 N1 SHP TAILP VSSA sg13_lv_nmos w=40u l=0.5u ng=8 m=1
.ends
"""


def test_drawn_core_is_told_from_the_schematic():
    assert noise.drawn_core(DRAWN)
    assert not noise.drawn_core(SCHEMATIC)


def test_drawn_core_groups_by_nets():
    groups = noise.core_groups(DRAWN)
    assert groups == {"xcore.x0": "preamp", "xcore.x1": "auxiliary", "xcore.x2": "preamp",
                      "xcore.x3": "latch_load", "xcore.x4": "latch_load", "xcore.x5": "preamp",
                      "xcore.x6": "preamp"}


def test_drawn_core_headroom_keeps_the_smaller_margin():
    margins = {"xcore.x0": 0.05, "xcore.x6": 0.02, "xcore.x1": 0.3, "xshift.xm9": 0.25}
    reduced = noise.core_headroom(DRAWN, margins)
    assert reduced["core_gate_shp"] == pytest.approx(0.05)
    assert reduced["core_gate_shn"] == pytest.approx(0.02)
    assert reduced["core_gate_dacn"] == pytest.approx(0.3)
    assert reduced["xshift.xm9"] == pytest.approx(0.25)
    assert noise.core_headroom(SCHEMATIC, margins) == margins


def test_noise_parts_follow_the_core_map():
    frequency = np.array([0.0, 1.0])
    one = np.array([1.0, 1.0])
    raw = {"frequency": frequency, "onoise_spectrum": np.sqrt(5) * one,
           "onoise_n.xcore.x1.nsg13_lv_nmos": 2 * one, "onoise_n.xcore.x0.nsg13_lv_nmos": one}
    grouped, total = noise.parts(raw, noise.core_groups(DRAWN))
    assert grouped["auxiliary"] == pytest.approx(2.0)
    assert grouped["preamp"] == pytest.approx(1.0)
    assert total == pytest.approx(np.sqrt(5))

    raw["onoise_n.xcore.x99.nsg13_lv_nmos"] = 0 * one
    with pytest.raises(MeasureError):
        noise.parts(raw, noise.core_groups(DRAWN))


def test_noise_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError):
        noise.core_groups("* empty\n")
    with pytest.raises(MeasureError):
        noise.subcircuit_text(DRAWN, "vigil_latch")


# noise bench: gain reads and latch levels

def test_gain_reads_fall_inside_their_levels():
    levels = noise.gain_levels(-1e-3)
    assert len(levels) == noise.GAIN_WARM + noise.GAIN_READS
    assert all(abs(abs(level + 1e-3) - noise.GAIN_SWING) < 1e-12 for level in levels)
    assert all(a * b < 0 for a, b in zip(np.subtract(levels, -1e-3)[:-1], np.subtract(levels, -1e-3)[1:]))
    for clocked in (True, False):
        corners, reads, stop = noise.gain_schedule(levels, clocked)
        hold = 1 if clocked else noise.STILL_HOLD
        for index, read in enumerate(reads + noise.GAIN_DELAY):
            start = (index * hold + 0.5) * noise.PERIOD + noise.EDGE
            assert start < read < start + hold * noise.PERIOD - noise.EDGE
            # the source holds the level at the read
            times, values = zip(*corners)
            assert np.interp(read, times, values) == pytest.approx(levels[index])
        assert stop > reads[-1] + noise.GAIN_DELAY
    # a still read comes at least three periods after its change
    _, reads, _ = noise.gain_schedule(levels, False)
    assert reads[0] - 0.5 * noise.PERIOD >= 3 * noise.PERIOD


def test_latch_levels_alternate_about_the_pilot():
    pilot = noise.latch_levels()
    assert len(pilot) == noise.LATCH_WARM + noise.PILOT_CYCLES
    body = np.array(pilot[noise.LATCH_WARM:])
    assert np.all(body[:-1] * body[1:] < 0)
    levels = np.array(noise.latch_levels((0.1e-3, 0.2e-3))[noise.LATCH_WARM:]) - 0.1e-3
    assert len(levels) == noise.MAIN_CYCLES
    assert sorted(set(np.round(np.abs(levels) / 0.2e-3, 9))) == noise.MAIN_LEVELS
    assert np.all(levels[:-1] * levels[1:] < 0)


def test_latch_source_puts_noise_near_the_rising_edge_only():
    levels = [1e-4, -1e-4, 2e-4]
    window, values = noise.noise_samples(len(levels), 1e-3, np.random.default_rng(1))
    line = noise.latch_source(levels, 0.9, "p", window, values)
    numbers = np.array(line[line.index("pwl(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    time, value = numbers[:, 0], numbers[:, 1]
    assert np.all(np.diff(time) > 0)
    # at each falling edge the level steps, with no noise on it
    for index in range(1, len(levels)):
        after = np.interp(index * noise.PERIOD + 2 * noise.EDGE, time, value)
        assert after == pytest.approx(0.9 + levels[index] / 2)
    # the noise sits within the window about each rising edge
    for index in range(len(levels)):
        rising = (index + 0.5) * noise.PERIOD
        inside = (time > rising + window[0]) & (time < rising + window[-1])
        assert np.std(value[inside] - 0.9 - levels[index] / 2) > 0.3e-3
    negative = noise.latch_source(levels, 0.9, "n", window, values)
    assert negative.startswith("vnoisen inp_noisy_n 0 pwl(0 0.89995 ")


def synthetic_gain_run(trip, clocked, gain, step=5e-12):
    """The gain decks' waveforms for a stage that follows the source at once with a known gain."""
    levels = noise.gain_levels(trip)
    corners, reads, stop = noise.gain_schedule(levels, clocked)
    time = np.arange(0, stop, step)
    times, values = zip(*corners)
    source = np.interp(time, times, values)
    clock = np.zeros_like(time)
    if clocked:
        for edge in reads:
            clock[(time >= edge + 40e-12) & (time < edge + noise.PERIOD / 2)] = 1.2
    output = gain * (source - trip) + 0.01
    return {"time": time, "clk": clock, "srcp": 0.3 + source / 2, "srcn": 0.3 - source / 2,
            "prep": 0.9 + output / 2, "pren": 0.9 - output / 2}


@pytest.mark.parametrize("clocked", [True, False])
def test_gain_reads_give_a_known_gain(clocked):
    wave = synthetic_gain_run(-1e-3, clocked, 5.5)
    outputs, inputs = noise.gain_reads(wave, 1.2, -1e-3, clocked)
    assert len(outputs) == noise.GAIN_READS
    assert measure.alternating_gain(outputs, inputs) == pytest.approx(5.5, rel=1e-3)


def test_gain_reads_with_a_stray_clock_or_swapped_outputs_fail():
    still = synthetic_gain_run(0.0, False, 5.5)
    still["clk"][(still["time"] > 20e-9) & (still["time"] < 22.5e-9)] = 1.2
    with pytest.raises(MeasureError):
        noise.gain_reads(still, 1.2, 0.0, False)
    swapped = synthetic_gain_run(0.0, True, 5.5)
    swapped["prep"], swapped["pren"] = swapped["pren"], swapped["prep"]
    with pytest.raises(MeasureError):
        measure.alternating_gain(*noise.gain_reads(swapped, 1.2, 0.0, True))


# offset bench: one retry on a finer step

import offset  # noqa: E402


def scripted_runs(monkeypatch, answers):
    decks = []

    def run(folder, name, text, allow_errors=False):
        decks.append(text)
        answer = answers[len(decks) - 1]
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(offset.bench, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    return decks


def test_offset_retries_a_stopped_run_on_a_finer_step(monkeypatch):
    stopped = bench.SimulationError("offset: Timestep too small; see offset.log")
    decks = scripted_runs(monkeypatch, [stopped, "latched 1.1\n"])
    assert offset.decider(1.2, 1.2, ".", "offset")(1e-3) == 1
    assert " 0 5e-10\n" in decks[0] and " 0 2e-10\n" in decks[1]


@pytest.mark.parametrize("answers", [
    [bench.SimulationError("offset: Timestep too small"), bench.SimulationError("offset: Timestep too small")],
    [bench.SimulationError("offset: Error: unknown subckt"), "latched 1.1\n"],
    ["no decision here\n"],
])
def test_offset_fails_when_the_retry_cannot_help(monkeypatch, answers):
    scripted_runs(monkeypatch, answers)
    with pytest.raises(bench.SimulationError):
        offset.decider(1.2, 1.2, ".", "offset")(1e-3)


# chain retry (scripted_runs above patches the one vigil.bench that both benches import)

def test_chain_runs_once_on_its_own_step(monkeypatch):
    decks = scripted_runs(monkeypatch, ["done\n"])
    assert chain.simulate(".", False) == ("done\n", 0)
    assert "\ntran 100p $&stop 0 5n\n" in decks[0]


@pytest.mark.parametrize("stop", [bench.SimulationError("chain: Timestep too small; see chain.log"),
                                  "doAnalyses: TRAN:  Timestep too small; time = 7.46e-07\n"])
def test_chain_retries_a_stopped_run_on_a_1_ns_step(monkeypatch, stop):
    decks = scripted_runs(monkeypatch, [stop, "done\n"])
    assert chain.simulate(".", False) == ("done\n", 1)
    assert "\ntran 100p $&stop 0 1n\n" in decks[1] and "stop 0 5n" not in decks[1]


@pytest.mark.parametrize("answers", [
    [bench.SimulationError("chain: Timestep too small"), bench.SimulationError("chain: Timestep too small")],
    [bench.SimulationError("chain: Error: unknown subckt"), "done\n"],
])
def test_chain_fails_when_the_retry_cannot_help(monkeypatch, answers):
    scripted_runs(monkeypatch, answers)
    with pytest.raises(bench.SimulationError):
        chain.simulate(".", False)
