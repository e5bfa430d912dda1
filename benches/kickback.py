"""Kickback peak at either input pin from the kickback bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import measure  # noqa: E402

WINDOW = (15e-9, 41e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = measure.read_table(folder / "kickback.txt", ["inp", "inn", "clk", "shp", "shn", "prep", "pren"])
    peaks = [measure.kickback_peak(wave["time"], wave[pin], *WINDOW) for pin in ("inp", "inn")]
    differential = measure.kickback_peak(wave["time"], wave["inp"] - wave["inn"], *WINDOW)
    print(measure.format_figure("kickback_mv", max(peaks) * 1e3))
    print(measure.format_figure("kickback_differential_mv", differential * 1e3))

    # common-mode swing that carries the kick, at the preamp outputs and the follower outputs
    for name, positive, negative in (("preamp", "prep", "pren"), ("follower", "shp", "shn")):
        common = (wave[positive] + wave[negative]) / 2
        print(measure.format_figure(f"{name}_common_mode_mv", measure.kickback_peak(wave["time"], common, *WINDOW) * 1e3))


if __name__ == "__main__":
    main()
