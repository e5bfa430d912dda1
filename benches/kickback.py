"""Kickback peak at either input pin, at each input level of the kickback bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import measure  # noqa: E402

# the last two cycles of each level in benches/kickback.sp: (start, stop, level in V, name)
WINDOWS = [
    (17.5e-9, 27.5e-9, 0.0, "0"),
    (32.5e-9, 42.5e-9, 1.17e-3, "p1_17"),
    (47.5e-9, 57.5e-9, -1.17e-3, "m1_17"),
    (62.5e-9, 72.5e-9, 0.3, "p300"),
    (77.5e-9, 87.5e-9, -0.3, "m300"),
    (92.5e-9, 102.5e-9, 0.6, "p600"),
    (107.5e-9, 117.5e-9, -0.6, "m600"),
]
SMALL = ("p1_17", "m1_17")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = measure.read_table(folder / "kickback.txt", ["inp", "inn", "srcp", "srcn", "shp", "shn", "prep", "pren"])
    difference = wave["srcp"] - wave["srcn"]
    pins = {"inp": wave["inp"], "inn": wave["inn"]}
    results = measure.kickback_levels(wave["time"], pins, difference, [window[:3] for window in WINDOWS])

    level, peak, _ = max(results, key=lambda result: result[1])
    print(measure.format_figure("kickback_mv", peak * 1e3))
    print(measure.format_figure("kickback_level_mv", level * 1e3))
    for (_, worst, _), window in zip(results, WINDOWS):
        print(measure.format_figure(f"kickback_{window[3]}_mv", worst * 1e3))

    # differential kick and the common-mode swings that carry it, at +/-1.17 mV
    small = [window for window in WINDOWS if window[3] in SMALL]
    differential = max(measure.kickback_peak(wave["time"], wave["inp"] - wave["inn"], *window[:2]) for window in small)
    print(measure.format_figure("kickback_differential_mv", differential * 1e3))
    for name, positive, negative in (("preamp", "prep", "pren"), ("follower", "shp", "shn")):
        common = (wave[positive] + wave[negative]) / 2
        swing = max(measure.kickback_peak(wave["time"], common, *window[:2]) for window in small)
        print(measure.format_figure(f"{name}_common_mode_mv", swing * 1e3))


if __name__ == "__main__":
    main()
