"""Gain at the decision over settled gain at every corner of a gain run: gain_check.py RUN AIM [CORNER ...]."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
FIGURES = ["decision_gain", "settled_gain", "decision_gain_ratio"]


class GainCheckError(ValueError):
    """A corner's figures are missing or unreadable."""


def figures(log):
    """The gain bench's printed figures from one corner's command log."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in found:
            raise GainCheckError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise GainCheckError(f"unreadable line {line!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise GainCheckError(f"{', '.join(missing)} not printed")
    if not found["settled_gain"] > 0:
        raise GainCheckError(f"settled gain {found['settled_gain']} is not positive")
    if abs(found["decision_gain"] / found["settled_gain"] - found["decision_gain_ratio"]) > 1e-4:
        raise GainCheckError("decision_gain_ratio does not match decision_gain over settled_gain")
    return found


def corner_figures(run, corners):
    """Figures of each corner, read from RUN/spec/gain/CORNER/command.log."""
    result = {}
    for corner in corners:
        path = Path(run) / "spec" / "gain" / corner / "command.log"
        if not path.is_file():
            raise GainCheckError(f"{path} is missing")
        try:
            result[corner] = figures(path.read_text())
        except GainCheckError as error:
            raise GainCheckError(f"{corner}: {error}") from None
    return result


def misses(found, aim):
    """Corners whose ratio is below the aim, lowest first."""
    low = [(values["decision_gain_ratio"], corner) for corner, values in found.items()
           if values["decision_gain_ratio"] < aim]
    return [corner for _, corner in sorted(low)]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.splitlines()[0])
    aim = float(argv[2])
    found = corner_figures(argv[1], argv[3:] or CORNERS)
    for corner, values in found.items():
        print(f"{corner}: decision gain {values['decision_gain']:.3f}, settled gain {values['settled_gain']:.3f}, "
              f"ratio {values['decision_gain_ratio']:.3f}")
    low = misses(found, aim)
    worst = min(found, key=lambda corner: found[corner]["decision_gain_ratio"])
    print(f"decision gain over settled gain, worst {found[worst]['decision_gain_ratio']:.3f} at {worst}, "
          f"aim {aim:g}: {'missed at ' + ', '.join(low) if low else 'met'}")
    return 1 if low else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (GainCheckError, ValueError, OSError) as error:
        print(f"gain_check.py: {error}", file=sys.stderr)
        sys.exit(1)
