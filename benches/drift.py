"""Drift bench: trim search at 27 C, code frozen, trip point at -40 and 85 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure  # noqa: E402
from offset import SPAN, STEPS, decider  # noqa: E402

SEARCH_TEMP = 27
CHECK_TEMPS = (-40, 85)
NEAR = 4e-3
NEAR_STEPS = STEPS - 3


def search(decide_at_code):
    """The controller's search without noise: sign at code 0, then bits 6 to 0."""
    sign = 1 if decide_at_code(0) else -1
    magnitude = 0
    for bit in range(6, -1, -1):
        trial = magnitude | (1 << bit)
        flipped = decide_at_code(sign * trial) != (sign > 0)
        if not flipped:
            magnitude = trial
    return sign * magnitude


def main():
    vdd, vddd, folder = bench.corner()
    header = bench.header_at(SEARCH_TEMP)
    code = search(lambda code: decider(vdd, vddd, folder, "search", code=code, header=header,
                                       search=True)(0.0))
    offsets = {}
    for temp in CHECK_TEMPS:
        decide = decider(vdd, vddd, folder, f"trip_{temp}", code=code,
                         header=bench.header_at(temp), operating=True)
        # Start near zero, where the frozen code leaves the trip point, and
        # widen to the offset bench's range when that misses.
        try:
            trip = measure.bisect(decide, -NEAR, NEAR, NEAR_STEPS)
        except measure.MeasureError:
            trip = measure.bisect(decide, -SPAN, SPAN, STEPS)
        offsets[temp] = trip * 1e3
    worst, _ = measure.drift_figure(offsets)
    print(measure.format_figure("offset_mv", worst))
    print(measure.format_figure("code", code))
    for temp, value in offsets.items():
        print(measure.format_figure(f"offset_{'m' if temp < 0 else 'p'}{abs(temp)}c_mv", value))


if __name__ == "__main__":
    main()
