"""Decision time of the core bench, about the trip point that its deck searched."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import measure  # noqa: E402

SETTLE = 14e-9
PERIOD = 5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    search = measure.read_table(folder / "bisect.txt", ["decision"])
    trip = measure.search_trip(search["time"], search["decision"])
    wave = measure.read_table(folder / "core.txt", ["clk", "outp", "inp", "inn"])
    keep = wave["time"] > SETTLE
    time, clock, output = wave["time"][keep], wave["clk"][keep], wave["outp"][keep]

    # each evaluation must flip OUTP, or the delay is not a decision
    delays = measure.edge_delay(time, clock, output, vdd, "rise", period=PERIOD / 2)
    overdrive = measure.sample_at(wave["time"], wave["inp"] - wave["inn"] - trip,
                                  measure.rising_edges(time, clock, vdd / 2) - 0.1e-9)
    wrong = measure.wrong_decisions(overdrive, measure.decisions(time, clock, output, vdd, "fall", before=20e-12))
    print(measure.format_figure("decision_ns", float(np.max(delays)) * 1e9))
    print(measure.format_figure("decision_wrong", wrong))


if __name__ == "__main__":
    main()
