"""Couplings of the extracted core that differ from their mirror image: symmetry.py [NETLIST] [MIN_AF]."""

import re
import sys
from collections import defaultdict

# extracted names of the mirrored nets (x1 is the preamp, x2 the latch); the netN names follow the
# schematic netlist's numbering, so check them there after a schematic change
PAIRS = [("prep", "pren"), ("x2_net1", "x2_net2"), ("xp", "xn"), ("x2_sp", "x2_sn"),
         ("outp", "outn"), ("x2_net4", "x2_net5"), ("x2_net6", "x2_net7"),
         ("x1_net1", "x1_net2"), ("dacp", "dacn"), ("shp", "shn")]
NAMES = {"x1_net1": "N1", "x1_net2": "N2", "x2_net1": "DIP", "x2_net2": "DIN", "x2_net3": "TAILL", "x2_sp": "SP", "x2_sn": "SN",
         "x2_net4": "NORP", "x2_net5": "NORN", "x2_net6": "EQX", "x2_net7": "EQY", "x2_eqn": "EQN", "x2_eqr": "EQR",
         "x2_clkn": "CLKN"}


def couplings(text):
    """Capacitance between each pair of nets, F, from the C lines of a netlist."""
    found = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"unreadable capacitor {line!r}")
        first, second = sorted((words[1].lower(), words[2].lower()))
        found[first, second] += float(re.sub(r"[fF]$", "e-15", words[3]))
    return found


def mirror(net):
    for first, second in PAIRS:
        if net == first:
            return second
        if net == second:
            return first
    return net


def imbalances(found):
    """(pair, own, mirror's) for every coupling that touches a mirrored net, largest difference first."""
    nets = {net for pair in found for net in pair}
    missing = [net for pair in PAIRS for net in pair if net not in nets]
    if missing:
        raise ValueError(f"nets missing from the netlist: {missing}")
    rows = {}
    for (first, second), value in found.items():
        image = tuple(sorted((mirror(first), mirror(second))))
        if image == (first, second) or tuple(sorted(image)) in rows:
            continue
        rows[first, second] = (value, found.get(image, 0.0))
    return sorted(((pair, own, other) for pair, (own, other) in rows.items()),
                  key=lambda row: -abs(row[1] - row[2]))


def device_key(words, rename):
    """A MOS line as model, size, gate and its two diffusions with their areas."""
    size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    drain, gate, source = (rename(net.lower()) for net in words[1:4])
    sides = sorted([(drain, size.get("ad"), size.get("pd")), (source, size.get("as"), size.get("ps"))])
    return (words[5], size.get("w"), size.get("l"), gate, tuple(sides))


def unmatched_devices(text):
    """MOS devices on mirrored nets whose mirror image is missing or drawn differently."""
    own, image = defaultdict(int), defaultdict(int)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or "mos" not in words[5]:
            continue
        own[device_key(words, lambda net: net)] += 1
        image[device_key(words, mirror)] += 1
    return [key for key in set(own) | set(image) if own[key] != image[key]]


def main(path, least_af):
    text = open(path).read()
    for key in sorted(unmatched_devices(text), key=str):
        print(f"device without its mirror image: {key}")
    found = couplings(text)
    totals = defaultdict(float)
    for (first, second), value in found.items():
        totals[first] += value
        totals[second] += value
    print("net totals, fF:")
    for first, second in PAIRS:
        print(f"  {NAMES.get(first, first):6} {totals[first] * 1e15:8.3f}   "
              f"{NAMES.get(second, second):6} {totals[second] * 1e15:8.3f}")
    print(f"couplings that differ from their mirror image by {least_af:g} aF or more:")
    for (first, second), own, other in imbalances(found):
        if abs(own - other) * 1e18 < least_af:
            break
        image = [NAMES.get(net, net) for net in (mirror(first), mirror(second))]
        print(f"  {NAMES.get(first, first)}-{NAMES.get(second, second)} {own * 1e15:.3f} fF, "
              f"{image[0]}-{image[1]} {other * 1e15:.3f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/vigil_core.spice",
         float(sys.argv[2]) if len(sys.argv) > 2 else 10)
