"""Gain bench: the front end's gain 0.2 ns after the rising edge against its settled gain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from vigil import measure  # noqa: E402
from vigil import bench  # noqa: E402
import noise  # noqa: E402


def main():
    vdd, vddd, folder = bench.corner()
    trip = noise.trip_point(vdd, vddd, folder)
    decision_gain, settled_gain = noise.front_end_gains(vdd, vddd, folder, trip)
    print(measure.format_figure("decision_gain", decision_gain))
    print(measure.format_figure("settled_gain", settled_gain))
    print(measure.format_figure("decision_gain_ratio", decision_gain / settled_gain))
    print(measure.format_figure("gain_trip_point_mv", trip * 1e3))


if __name__ == "__main__":
    main()
