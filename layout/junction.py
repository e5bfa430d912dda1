"""Copy of the extracted core with tied devices' junctions as drawn: junction.py EXTRACTED OUT.

The extraction books a MOS finger whose drain and source are one net with
that net's whole Metal1 area and perimeter as one diffusion, and with nothing
on the other (the note on the neutralizers' junction). On a preamp output that
is 38 pm2 of junction that is not drawn. This copy gives each such terminal
the strip that the same finger draws: an end strip where the other terminal is
an inner half, and an inner half where it is an end strip, both read from the
untied devices of the same model and width. Supply nets keep what they have.
"""

import re
import sys
from pathlib import Path

SUPPLIES = {"vdda", "vssa", "vddd", "0"}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TERMINALS = (("ad", "pd"), ("as", "ps"))


class JunctionError(ValueError):
    """The netlist cannot be amended as asked."""


def number(text):
    """A SPICE value with an optional scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise JunctionError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def mos_line(line):
    """(words, parameters) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise JunctionError(f"unreadable parameter {word!r} in {line!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    missing = [key for pair in TERMINALS for key in pair if key not in parameters] + \
              [key for key in ("w",) if key not in parameters]
    if missing:
        raise JunctionError(f"{words[0]} has no {', '.join(missing)}")
    for key in ("w",) + TERMINALS[0] + TERMINALS[1]:
        number(parameters[key])
    return words, parameters


def tied(words):
    return words[1].lower() == words[3].lower() and words[1].lower() not in SUPPLIES


def strips(lines):
    """End strip and inner half, (area, perimeter) as written, for each model and width of untied devices."""
    found = {}
    for line in lines:
        parsed = mos_line(line)
        if not parsed or parsed[0][1].lower() == parsed[0][3].lower():
            continue
        words, parameters = parsed
        key = (words[5], number(parameters["w"]))
        for area, perimeter in TERMINALS:
            if number(parameters[area]) > 0:
                found.setdefault(key, set()).add((parameters[area], parameters[perimeter]))
    result = {}
    for key, values in found.items():
        ordered = sorted(values, key=lambda pair: number(pair[0]))
        result[key] = {"end": ordered[-1], "inner": ordered[0]}
    return result


def amend(text):
    """The netlist with every tied finger's junctions as drawn, and a line for each change."""
    lines = text.split("\n")
    reference = strips(lines)
    changes = []
    for index, line in enumerate(lines):
        parsed = mos_line(line)
        if not parsed or not tied(parsed[0]):
            continue
        words, parameters = parsed
        key = (words[5], number(parameters["w"]))
        if key not in reference:
            raise JunctionError(f"{words[0]}: no untied {words[5]} of w={parameters['w']} to read its strips from")
        end, inner = reference[key]["end"], reference[key]["inner"]
        drawn = {end: inner, inner: end}
        sides = [(parameters[area], parameters[perimeter]) for area, perimeter in TERMINALS]
        booked = [side not in drawn for side in sides]
        if all(booked):
            raise JunctionError(f"{words[0]}: neither terminal is a strip that the finger draws")
        if not any(booked):
            continue
        good = sides[booked.index(False)]
        area, perimeter = TERMINALS[booked.index(True)]
        new_area, new_perimeter = drawn[good]
        changes.append(f"{words[0]} {words[1]}: {area}={parameters[area]} {perimeter}={parameters[perimeter]}"
                       f" -> {area}={new_area} {perimeter}={new_perimeter}")
        line = re.sub(rf"\b{area}=\S+", f"{area}={new_area}", line)
        lines[index] = re.sub(rf"\b{perimeter}=\S+", f"{perimeter}={new_perimeter}", line)
    if not changes:
        raise JunctionError("no finger with drain and source on one signal net was booked with more than its strip")
    return "\n".join(lines), changes


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.splitlines()[0])
    source, target = Path(argv[1]), Path(argv[2])
    text, changes = amend(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* written by layout/junction.py from {source}: tied fingers' junctions as drawn\n"
    target.write_text(header + text)
    print("\n".join(changes))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (JunctionError, OSError) as error:
        print(f"junction.py: {error}", file=sys.stderr)
        sys.exit(1)
