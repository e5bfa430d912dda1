"""Noise bench: .noise of the front end and a latch term from a seeded transient.

The figure is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the front end comes from .noise at the
preamp output, referred to the input by the DC gain, and the latch noise from
trrandom sources sized from the .noise density of its input device.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import bench, measure  # noqa: E402

VCM = 0.3
F_LOW, F_HIGH = 1e3, 100e9
LATCH_STEP = 50e-12
LATCH_OFFSET = 7e-12
LATCH_CYCLES = 100
PERIOD = 5e-9
PREAMP_OUTPUT = 2.7e3
HEADROOM_CELLS = [("vigil_preamp", "xcore.x1"), ("vigil_shift", "xshift")]
SHIFT_DEVICES = {"xm7", "xm8", "xm9", "xm10"}
# the drawn core is flat: its devices are grouped by the nets they touch
CORE_LATCH_NETS = {"xp", "xn", "clkb", "clk", "outp", "outn"}
CORE_AUXILIARY_GATES = {"dacp", "dacn", "ib_aux"}
SCHEMATIC_CORE = Path(__file__).resolve().parent.parent / "build" / "netlist" / "vigil_core.spice"
GROUPS = [
    ("switches", r"xshift\.xm([1-6]|12|13)\."),
    ("followers", r"xshift\.|xbias\."),
    ("auxiliary", r"xcore\.x1\.xm[3468]\."),
    ("preamp", r"xcore\.x1\."),
    ("dac", r"xdac\."),
    ("latch_load", r"xcore\.x2\."),
]


def subcircuit_text(netlist, cell):
    """The .subckt ... .ends block of one cell."""
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", netlist)
    if not block:
        raise measure.MeasureError(f"subcircuit {cell} not found in the netlist")
    return block.group(0)


def subcircuit_devices(netlist, cell, mos_only=True):
    """Instance lines (name, nets, parameters, model) of the devices of one subcircuit."""
    body = subcircuit_text(netlist, cell).splitlines()[1:-1]
    devices = []
    for line in body:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        named = [index for index, word in enumerate(words) if "=" in word]
        index = named[0] - 1 if named else len(words) - 1
        model = words[index]
        if mos_only and model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
        devices.append((words[0].lower(), words[1:index], parameters, model))
    return devices


def drawn_core(netlist):
    """True when vigil_core is the flat extracted layout rather than the schematic."""
    return not re.search(r"(?im)^\.subckt\s+vigil_preamp\b", netlist)


def core_groups(netlist):
    """Noise group of every device of the drawn core, from the nets it touches."""
    groups = {}
    for name, nets, _, model in subcircuit_devices(netlist, "vigil_core", mos_only=False):
        lowered = [net.lower() for net in nets]
        if any(net in CORE_LATCH_NETS or net.startswith("x2_") for net in lowered):
            group = "latch_load"
        elif model.startswith("sg13_lv") and lowered[1] in CORE_AUXILIARY_GATES and lowered[0] != lowered[2]:
            group = "auxiliary"
        else:
            group = "preamp"
        groups[f"xcore.{name}"] = group
    if not groups:
        raise measure.MeasureError("the drawn core has no devices")
    return groups


def headroom_devices(netlist):
    """Preamp devices and follower devices whose Vds less Vdsat the bench prints."""
    chosen = []
    cells = HEADROOM_CELLS
    if drawn_core(netlist):
        groups = core_groups(netlist)
        for name, nets, _, model in subcircuit_devices(netlist, "vigil_core"):
            if nets[0] != nets[2] and groups[f"xcore.{name}"] != "latch_load":
                chosen.append((f"xcore.{name}", model))
        cells = [cell for cell in HEADROOM_CELLS if cell[0] != "vigil_preamp"]
    for cell, path in cells:
        for name, nets, _, model in subcircuit_devices(netlist, cell):
            if nets[0] == nets[2]:
                continue
            if cell == "vigil_shift" and name not in SHIFT_DEVICES:
                continue
            chosen.append((f"{path}.{name}", model))
    if not chosen:
        raise measure.MeasureError("no preamp or follower devices found for the headroom report")
    return chosen


def core_headroom(netlist, margins):
    """Per device on the schematic; on the drawn core the smallest margin of the devices on each gate net."""
    if not drawn_core(netlist):
        return margins
    gates = {f"xcore.{name}": nets[1].lower() for name, nets, _, _ in subcircuit_devices(netlist, "vigil_core")}
    reduced = {}
    for name, margin in margins.items():
        key = f"core_gate_{gates[name]}" if name in gates else name
        reduced[key] = min(margin, reduced.get(key, margin))
    return reduced


def latch_input_device(netlist):
    """Width, length and fingers of the latch input device on INP."""
    for name, nets, parameters, model in subcircuit_devices(netlist, "vigil_latch"):
        if model == "sg13_lv_nmos" and nets[1].upper() == "INP":
            return parameters["w"], parameters["l"], parameters.get("ng", "1")
    raise measure.MeasureError("no NMOS with its gate on INP in vigil_latch")


def front_end(vdd, vddd, devices):
    operating_point = "\n".join(
        f"echo headroom {name} $&@n.{name}.n{model}[vds] $&@n.{name}.n{model}[vdss]"
        for name, model in devices)
    return f"""VIGIL-COMP front-end noise
{bench.includes(top=False)}
.options sparse

{bench.leaves(vdd, vddd, cal_shift=False, cal_dac=False, vcm=VCM)}
vclk clk 0 0
{bench.flop_loads(vddd)}

* the source resistors are the signal source's own noise, so they are silent here
vsrcp srcp 0 dc {VCM} ac 0.5
vsrcn srcn 0 dc {VCM} ac -0.5
rsrcp srcp inp 2k noisy=0
rsrcn srcn inn 2k noisy=0

.control
op
echo preamp_level $&v(xcore.prep) $&v(xcore.pren)
{operating_point}
ac dec 10 {F_LOW} {F_LOW * 10}
let gain_vector = mag(v(xcore.prep) - v(xcore.pren))
let gain = gain_vector[0]
echo gain $&gain
noise v(xcore.prep, xcore.pren) vsrcp dec 20 {F_LOW} {F_HIGH} 1
setplot noise1
set filetype=ascii
write noise1.raw
.endc
.end
"""


def read_raw(path):
    """Vectors of an ASCII ngspice raw file with real values."""
    text = Path(path).read_text()
    head, _, body = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    listing = head.partition("Variables:")[2] if count else ""
    names = [line.split()[1] for line in listing.splitlines()
             if len(line.split()) >= 3 and line.split()[0].isdigit()]
    numbers = body.split()
    if not count or len(names) != int(count.group(1)) or not numbers or len(numbers) % (len(names) + 1):
        raise measure.MeasureError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    table = np.array(numbers, dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def parts(raw, core_map=None):
    """Integrated output noise (V rms) of each group of devices, and the total.

    With core_map (the drawn core) every device of xcore takes its group from
    the map, and one missing from it fails.
    """
    frequency = raw["frequency"]
    total = raw["onoise_spectrum"]
    devices = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in devices if not any(name.startswith(other + "_") for other in devices)]
    power = sum(raw[name] ** 2 for name in devices)
    if not np.allclose(power, total ** 2, rtol=0.02):
        raise measure.MeasureError("device noise does not add up to the total spectrum")

    def rms(density):
        return math.sqrt(np.trapezoid(density ** 2, frequency))

    grouped = {group: 0.0 for group, _ in GROUPS}
    grouped["other"] = 0.0
    for name in devices:
        instance = name[len("onoise_n."):] if name.startswith("onoise_n.") else name
        if core_map is not None and instance.startswith("xcore."):
            key = ".".join(instance.split(".")[:2])
            if key not in core_map:
                raise measure.MeasureError(f"noise source {name} is not a device of the drawn core")
            group = core_map[key]
        else:
            group = next((group for group, pattern in GROUPS if re.match(pattern, instance)), "other")
        grouped[group] += np.trapezoid(raw[name] ** 2, frequency)
    return {group: math.sqrt(value) for group, value in grouped.items()}, rms(total)


def input_density(vdd, vcm_latch, device):
    """Input-referred white noise density of one latch input device at the start of evaluation."""
    return f"""VIGIL-COMP latch input device noise
{bench.includes(top=False)}
.options sparse
vdd supply 0 {vdd / 2}
vsense supply drain 0
hsense sense 0 vsense 1k
vg gate 0 dc {vcm_latch} ac 1
xdevice drain gate 0 0 sg13_lv_nmos w={device[0]} l={device[1]} ng={device[2]}
.control
noise v(sense) vg lin 1 1e9 1e9 1
setplot noise1
let density = mean(inoise_spectrum)
echo density $&density
.endc
.end
"""


def latch(vdd, vddd, vcm_latch, sigma, inputs, latch_cell=""):
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    stop = (LATCH_CYCLES + 1) * PERIOD
    return f"""VIGIL-COMP latch noise, seeded transient
{bench.includes(top=False)}
{latch_cell}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vinput input 0 0
bp inp_source 0 v={vcm_latch}+v(input)/2
bn inn_source 0 v={vcm_latch}-v(input)/2
* One Gaussian sample every {LATCH_STEP:g} s, sigma from the device density.
* The preamp's output resistance follows, because steps straight onto the
* gates stop the solver at the clock edge. The samples are offset from the
* clock edges, because coinciding breakpoints stop it as well.
vnoisep inp_noisy inp_source trrandom(2 {LATCH_STEP} {LATCH_OFFSET} {sigma:.6g} 0)
vnoisen inn_noisy inn_source trrandom(2 {LATCH_STEP} {LATCH_OFFSET} {sigma:.6g} 0)
rp inp_noisy inp {PREAMP_OUTPUT}
rn inn_noisy inn {PREAMP_OUTPUT}
vck ck 0 pulse(0 {vddd} {PERIOD / 2} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xckbuf clk ck vddd 0 sg13g2_buf_4
xlatch inp inn clk outp outn vdda 0 xp xn clkb vigil_latch
* the latch's share of the wire loads that vigil_core places
xwxp xp 0 cparasitic C=3f
xwxn xn 0 cparasitic C=3f
xwclkb clkb 0 cparasitic C=6f
xckinv ckn clk vddd 0 sg13g2_inv_1
xflopp dec decn ckn outp vddd vddd 0 sg13g2_dfrbp_1
xflopn spare sparen ckn outn vddd vddd 0 sg13g2_dfrbp_1

.control
setseed {seed}
{"".join(f'''alter vinput dc={value}
tran 20p {stop:.6e}
wrdata latch{index}.txt v(clk) v(outp)
reset
''' for index, value in enumerate(inputs))}
.endc
.end
"""


def main():
    vdd, vddd, folder = bench.corner()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    devices = headroom_devices(netlist)

    # The drawn core is flat, so the latch's own noise comes from its
    # schematic with the wire loads below; the front end is the drawn core.
    core_map, latch_source, latch_cell = None, netlist, ""
    if drawn_core(netlist):
        core_map = core_groups(netlist)
        if not SCHEMATIC_CORE.is_file():
            raise measure.MeasureError(f"{SCHEMATIC_CORE} is missing; run make netlists")
        latch_source = SCHEMATIC_CORE.read_text()
        latch_cell = subcircuit_text(latch_source, "vigil_latch")
    output = bench.run(folder, "front_end", front_end(vdd, vddd, devices))
    level = bench.values(output, "preamp_level")
    if len(level) != 1 or len(level[0]) != 2:
        raise bench.SimulationError("preamp output level not read")
    margins = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "headroom":
            margins[words[1]] = abs(float(words[2])) - abs(float(words[3]))
    if set(margins) != {name for name, _ in devices}:
        raise bench.SimulationError("operating point of some preamp or follower devices not read")
    gain = bench.values(output, "gain")
    if len(gain) != 1:
        raise bench.SimulationError("front-end gain not read")
    gain = gain[0][0]
    grouped, total = parts(read_raw(folder / "noise1.raw"), core_map)
    margins = core_headroom(netlist, margins)

    # latch, referred through the front-end gain
    vcm_latch = sum(level[0]) / 2
    output = bench.run(folder, "latch_device", input_density(vdd, vcm_latch, latch_input_device(latch_source)))
    density = bench.values(output, "density")
    if len(density) != 1 or not density[0][0] > 0:
        raise bench.SimulationError(f"latch input density not read: {density}")
    sigma = density[0][0] / math.sqrt(2 * LATCH_STEP)
    inputs = (-0.15e-3, 0.15e-3)
    bench.run(folder, "latch", latch(vdd, vddd, vcm_latch, sigma, inputs, latch_cell))
    fractions = []
    for index in range(len(inputs)):
        wave = measure.read_table(folder / f"latch{index}.txt", ["clk", "outp"])
        ones = measure.decisions(wave["time"], wave["clk"], wave["outp"], vddd, "fall")[1:]
        fractions.append(float(np.mean(ones)))
    latch_sigma = measure.latch_sigma(inputs[0], fractions[0], inputs[1], fractions[1])

    contributions = {group: value / gain for group, value in grouped.items()}
    contributions["latch"] = latch_sigma / gain
    noise = measure.quadrature(contributions)
    print(measure.format_figure("noise_mv", noise * 1e3))
    print(measure.format_figure("front_end_gain", gain))
    print(measure.format_figure("front_end_mv", total / gain * 1e3))
    for group, value in contributions.items():
        print(measure.format_figure(f"part_{group}_mv", value * 1e3))
    print(measure.format_figure("latch_input_sigma_mv", latch_sigma * 1e3))
    print(measure.format_figure("latch_ones_low", fractions[0]))
    print(measure.format_figure("latch_ones_high", fractions[1]))
    print(measure.format_figure("preamp_level_v", vcm_latch))
    for name, margin in margins.items():
        print(measure.format_figure("headroom_" + name.replace(".", "_") + "_mv", margin * 1e3))


if __name__ == "__main__":
    main()
