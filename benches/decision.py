"""Decision time from the decision bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import measure  # noqa: E402

SETTLE = 14e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_table(folder / "decision.txt", ["clk", "outp", "inp", "inn"])
    keep = wave["time"] > SETTLE
    time, clock, output = wave["time"][keep], wave["clk"][keep], wave["outp"][keep]

    # each evaluation must flip OUTP, or the delay is not a decision
    delays = measure.edge_delay(time, clock, output, vdd, "rise", period=2.5e-9)
    wrong = measure.wrong_decisions(
        measure.sample_at(wave["time"], wave["inp"] - wave["inn"],
                          measure.rising_edges(time, clock, vdd / 2) - 0.1e-9),
        measure.decisions(time, clock, output, vdd, "fall", before=20e-12))
    print(measure.format_figure("decision_ns", max(delays) * 1e9))
    print(measure.format_figure("decision_wrong", wrong))


if __name__ == "__main__":
    main()
