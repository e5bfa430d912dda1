"""Supply current of each block, on the kickback deck with a 0 V source in each block's supply."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure  # noqa: E402

# instance: block name and supply pin, then the bias pins sensed at that block
BLOCKS = {
    "xcore": ("core", "VDDA", ["ib_pre", "ib_aux"]),
    "xshift": ("shift", "VDDA", ["ib_shift"]),
    "xdac": ("dac", "VDDA", ["ib_dac"]),
    "xbias": ("bias", "VDDA", []),
    "xclkgate": ("clock_gate", "VDDD", []),
}
WINDOW = (5e-9, 25e-9)


def top_level():
    """cells/vigil_comp.spice with each block on its own supply net and its bias pins behind 0 V sources."""
    out, sources, seen = [], [], set()
    for line in (bench.ROOT / "cells" / "vigil_comp.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in BLOCKS:
            block, supply, pins = BLOCKS[fields[0].lower()]
            seen.add(block)
            fields = [f"{supply}_{block}" if field == supply else field for field in fields]
            sources.append(f"vs_{block} {supply} {supply}_{block} 0")
            for pin in pins:
                fields = [f"{pin}_{block}" if field == pin else field for field in fields]
                sources.append(f"vi_{pin} {pin} {pin}_{block} 0")
            line = " ".join(fields)
        if line.startswith(".ends"):
            out += sources
        out.append(line)
    if seen != {block for block, _, _ in BLOCKS.values()}:
        raise bench.SimulationError(f"cells/vigil_comp.spice lacks a block of {sorted(BLOCKS)}")
    return "\n".join(out)


def deck(clock):
    """The kickback bench around the split top level; without the clock, CLK stays low."""
    kept = []
    for line in (bench.ROOT / "benches" / "kickback.sp").read_text().splitlines()[1:]:
        if line.startswith(".include") or line.startswith(".control"):
            if line.startswith(".control"):
                break
            continue
        if not clock and line.startswith("vck "):
            line = "vck ck 0 0"
        kept.append(line)
    names = [f"vs_{block}" for block, _, _ in BLOCKS.values()]
    names += [f"vi_{pin}" for _, _, pins in BLOCKS.values() for pin in pins]
    measures = [f"meas tran {name} avg i(v.xdut.{name}) from={WINDOW[0]} to={WINDOW[1]}" for name in names]
    measures.append(f"meas tran vdda avg i(vdda) from={WINDOW[0]} to={WINDOW[1]}")
    return "\n".join(["VIGIL-COMP supply current by block", bench.includes(top=False), top_level(), *kept,
                      ".control", "tran 20p 25n", *measures, ".endc", ".end", ""])


def averages(output, names):
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if len(values) != 1:
            raise bench.SimulationError(f"measure {name} found {len(values)} times")
        found[name] = abs(float(values[0])) * 1e6
    return found


def main():
    vdd, vddd, folder = bench.corner()
    names = [f"vs_{block}" for block, _, _ in BLOCKS.values()]
    names += [f"vi_{pin}" for _, _, pins in BLOCKS.values() for pin in pins] + ["vdda"]
    running = averages(bench.run(folder, "split", deck(True)), names)
    still = averages(bench.run(folder, "split_still", deck(False)), names)

    for block, _, _ in BLOCKS.values():
        print(measure.format_figure(f"{block}_ua", running[f"vs_{block}"]))
    print(measure.format_figure("core_switching_ua", running["vs_core"] - still["vs_core"]))
    for _, _, pins in BLOCKS.values():
        for pin in pins:
            print(measure.format_figure(f"{pin}_ua", running[f"vi_{pin}"]))
    # VDDA's total includes the 10 uA of IREF, which the deck draws from VDDA
    print(measure.format_figure("vdda_ua", running["vdda"]))
    print(measure.format_figure("power_mw", (running["vdda"] * vdd + running["vs_clock_gate"] * vddd) * 1e-3))


if __name__ == "__main__":
    main()
