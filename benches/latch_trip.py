"""Trip point of the latch at its own inputs, in the corner folders of an offset run: latch_trip.py RUN."""

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from vigil import bench, measure  # noqa: E402
import offset  # noqa: E402

SPAN = 40e-3
STEPS = 12
JOBS = 3
GATES = {"prep": "latch_gate_p", "pren": "latch_gate_n"}


def corner_supplies(header):
    """vdd and vddd from the .param lines of a run's model header."""
    found = {}
    for line in header.splitlines():
        match = re.fullmatch(r"\.param\s+(vddd?)\s*=\s*(\S+)\s*", line.strip(), re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if "vdd" not in found:
        raise measure.MeasureError("the model header sets no vdd")
    return found["vdd"], found.get("vddd", found["vdd"])


def split_gates(cells):
    """The cells with the latch input pair's gates moved behind a DC source each side.

    The input pair is every thin-oxide NMOS of length 0.13 um in vigil_core
    whose gate is on a preamp output. The source puts +latch_vin/2 on the
    gates on PREP and -latch_vin/2 on those on PREN, so a positive value acts
    like a positive input.
    """
    lines = cells.split("\n")
    start = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+vigil_core\b", line, re.I)]
    if len(start) != 1:
        raise measure.MeasureError(f"the cells hold {len(start)} vigil_core subcircuits, not one")
    end = next((index for index in range(start[0], len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise measure.MeasureError("vigil_core has no .ends")

    widths = {net: 0.0 for net in GATES}
    for index in range(start[0] + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[5] != "sg13_lv_nmos" or words[2].lower() not in GATES:
            continue
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if size.get("l") != "0.13u":
            continue
        net = words[2].lower()
        widths[net] += float(size["w"].rstrip("u"))
        words[2] = GATES[net]
        lines[index] = " ".join(words)
    if not widths["prep"] or widths["prep"] != widths["pren"]:
        raise measure.MeasureError(f"latch input devices of width {widths['prep']:g} um on PREP "
                                   f"and {widths['pren']:g} um on PREN")
    lines[end:end] = [f"vlatch_gate_p {GATES['prep']} prep dc {{latch_vin/2}}",
                      f"vlatch_gate_n {GATES['pren']} pren dc {{-latch_vin/2}}"]
    return "\n".join(lines)


def offset_figure(log):
    """offset_mv from the offset bench's own output."""
    rows = [line for line in log.splitlines() if line.startswith("offset_mv")]
    if len(rows) != 1:
        raise measure.MeasureError(f"the offset bench printed {len(rows)} offset_mv lines, not one")
    match = re.fullmatch(r"offset_mv = ([-+]?\d+(\.\d*)?([eE][-+]?\d+)?)", rows[0].strip())
    if not match:
        raise measure.MeasureError(f"unreadable line {rows[0]!r}")
    return float(match.group(1))


def trip(corner_folder):
    """The latch's trip point (V) in one corner folder of an offset run."""
    header = corner_folder / "header.spice"
    vdd, vddd = corner_supplies(header.read_text())
    work = corner_folder / "latch_trip"
    work.mkdir(exist_ok=True)
    cells = work / "cells.spice"
    cells.write_text(split_gates((corner_folder / "cells.spice").read_text()))
    # one process a corner, so each has its own netlist variable
    os.environ["SIGNOFF_NETLIST"] = str(cells.resolve())

    def decide(vin):
        text = offset.deck(vdd, vddd, 0.0, header=f".include {header.resolve()}\n.param latch_vin={vin:.9g}")
        rows = bench.values(bench.run(work, f"trip_{vin * 1e3:+.4f}mv", text), "latched")
        if len(rows) != 1 or len(rows[0]) != 1:
            raise bench.SimulationError(f"{work}: no decision read at {vin:g} V")
        return int(rows[0][0] > vdd / 2)

    return measure.bisect(decide, -SPAN, SPAN, STEPS)


def main(run):
    folders = sorted((run / "spec" / "offset").glob("*/header.spice"))
    if not folders:
        raise SystemExit(f"{run}: no corner folder of an offset run")
    corners = [path.parent for path in folders]
    os.environ["SPICE_USERINIT_DIR"] = str((run / "spice").resolve())
    with ProcessPoolExecutor(JOBS) as pool:
        trips = list(pool.map(trip, corners))
    for folder, value in zip(corners, trips):
        untrimmed = offset_figure((folder / "command.log").read_text())
        figures = [measure.format_figure("latch_trip_mv", value * 1e3), measure.format_figure("offset_mv", untrimmed)]
        if untrimmed:
            figures.append(measure.format_figure("gain_at_decision", value * 1e3 / untrimmed))
        print(f"{folder.name}: " + ", ".join(figures))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: latch_trip.py RUN")
    main(Path(sys.argv[1]))
