"""Decision time of the core bench, about the trip point that its deck searched."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import measure  # noqa: E402

SETTLE = 14e-9
PERIOD = 5e-9
OVERDRIVE = 0.6e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    search = measure.read_table(folder / "bisect.txt", ["decision"])
    trip = measure.search_trip(search["time"], search["decision"])
    wave = measure.read_table(folder / "core.txt", ["clk", "outp", "outn", "inp", "inn"])
    figures = measure.decision_figures(wave, trip, vdd, OVERDRIVE, PERIOD, SETTLE)
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"core bench: {error}", file=sys.stderr)
        sys.exit(1)
