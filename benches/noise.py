"""Noise bench: .noise of the front end, the gain reached at the decision, and a latch term.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the front end comes from .noise at the preamp output and the
latch from seeded noise sources sized from the .noise density of its input
device. The preamp is equalized until the clock falls and amplifies from zero
up to the decision, so every part is referred to the input through the gain
that it has reached there (doc: Noise of a reset preamp).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from vigil import bench, measure  # noqa: E402
import offset  # noqa: E402

VCM = 0.3
F_LOW, F_HIGH = 1e3, 100e9
PERIOD = 5e-9
EDGE = 50e-12
PREAMP_OUTPUT = 2.7e3

# gain at the decision
GAIN_SWING = 2e-3
GAIN_DELAY = 0.2e-9
GAIN_WARM = 2
GAIN_READS = 6
STILL_HOLD = 4
TRIP_SPAN, TRIP_STEPS = 16e-3, 6
WIDE_SPAN, WIDE_STEPS = 30e-3, 7

# latch decisions: a pilot spread about zero, then levels about the pilot's fit
LATCH_STEP = 50e-12
LATCH_OFFSET = 7e-12
LATCH_WINDOW = (-0.3e-9, 1.2e-9)
LATCH_WARM = 2
PILOT_LEVELS = [0.1e-3, 0.2e-3, 0.35e-3, 0.5e-3]
PILOT_CYCLES = 96
MAIN_LEVELS = [1.0, 1.5, 2.0]
MAIN_CYCLES = 600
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


# gain at the decision

def gain_levels(trip):
    """Input of each read: warm-up cycles first, alternating +/-GAIN_SWING about the trip point."""
    return [trip + GAIN_SWING * (-1) ** (index + 1) for index in range(GAIN_WARM + GAIN_READS)]


def gain_schedule(levels, clocked):
    """Source corners and read times; each level starts at a falling edge and holds `hold` periods.

    The clock (when it runs) rises at every whole period. A level is read
    GAIN_DELAY after the last rising edge within it, so with the clock still
    and STILL_HOLD periods a level the read comes after the preamp has settled.
    """
    hold = 1 if clocked else STILL_HOLD
    corners = [(0.0, levels[0])]
    reads = []
    for index, level in enumerate(levels):
        start = (index * hold + 0.5) * PERIOD
        if index:
            corners += [(start, levels[index - 1]), (start + EDGE, level)]
        reads.append((index + 1) * hold * PERIOD)
    stop = reads[-1] + PERIOD / 4
    return corners, np.array(reads), stop


def gain_deck(vdd, vddd, trip, clocked):
    corners, _, stop = gain_schedule(gain_levels(trip), clocked)
    sources = []
    for side, sign in (("p", 1), ("n", -1)):
        points = " ".join(f"{time:.6g} {VCM + sign * level / 2:.9g}" for time, level in corners)
        sources.append(f"vsrc{side} src{side} 0 pwl({points})")
    clock = (f"vck ck 0 pulse(0 {vddd} {PERIOD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})" if clocked
             else "vck ck 0 0")
    return f"""VIGIL-COMP front-end gain at the decision
{bench.includes(top=True)}

* device under test first, so that its mismatch draws match every other bench's
xdut inp inn vcm clk clk_cal outp outn cal trim_s {" ".join(bench.CODE_BITS)} iref vdda vddd 0 vigil_comp

vdda vdda 0 {vdd}
iref vdda iref 10u
vcm vcm 0 {VCM}
vcal cal 0 0
{bench.code_lines(0, vddd)}

* inputs through 2 kohm, changing at the falling CLK edge
{sources[0]}
{sources[1]}
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer, flop loads on the falling edge
{clock}
xckbuf clk ck vddd 0 sg13g2_buf_4
{bench.flop_loads(vddd)}

.save v(clk) v(srcp) v(srcn) v(xdut.xcore.prep) v(xdut.xcore.pren)
.control
tran 20p {stop:.6g} 0 {20e-12 if clocked else 0.2e-9:.3g}
wrdata gain_{"clocked" if clocked else "still"}.txt v(clk) v(srcp) v(srcn) v(xdut.xcore.prep) v(xdut.xcore.pren)
.endc
.end
"""


def gain_reads(wave, vddd, trip, clocked):
    """Differential output and input at each read after the warm-up."""
    _, reads, _ = gain_schedule(gain_levels(trip), clocked)
    output = wave["prep"] - wave["pren"]
    source = wave["srcp"] - wave["srcn"]
    if clocked:
        values = measure.edge_samples(wave["time"], wave["clk"], output, vddd, GAIN_DELAY, reads)
        times = measure.rising_edges(wave["time"], wave["clk"], vddd / 2) + GAIN_DELAY
    else:
        if np.ptp(wave["clk"]) > vddd / 2:
            raise measure.MeasureError("the clock moved in the still run")
        times = reads + GAIN_DELAY
        values = measure.sample_at(wave["time"], output, times)
    inputs = measure.sample_at(wave["time"], source, times)
    return values[GAIN_WARM:], inputs[GAIN_WARM:]


def trip_point(vdd, vddd, folder):
    """The untrimmed trip point at code 0, to half a millivolt."""
    decide = offset.decider(vdd, vddd, folder, "trip", operating=True)
    try:
        return measure.bisect(decide, -TRIP_SPAN, TRIP_SPAN, TRIP_STEPS)
    except measure.MeasureError:
        return measure.bisect(decide, -WIDE_SPAN, WIDE_SPAN, WIDE_STEPS)


def front_end_gains(vdd, vddd, folder, trip):
    """The gain 0.2 ns after the rising edge, and with the clock still, about the trip point."""
    gains = {}
    for clocked in (True, False):
        name = "gain_clocked" if clocked else "gain_still"
        bench.run(folder, name, gain_deck(vdd, vddd, trip, clocked))
        wave = measure.read_table(folder / f"{name}.txt", ["clk", "srcp", "srcn", "prep", "pren"])
        gains[clocked] = measure.alternating_gain(*gain_reads(wave, vddd, trip, clocked))
    return gains[True], gains[False]


# latch decisions

def latch_levels(pilot=None):
    """Differential latch input of each cycle, alternating in sign.

    Without a pilot fit the levels spread about zero; with one they sit at
    MAIN_LEVELS sigmas about its offset, where a probit fit learns most
    about sigma.
    """
    if pilot is None:
        magnitudes, centre, count = PILOT_LEVELS, 0.0, PILOT_CYCLES
    else:
        centre, sigma = pilot
        magnitudes, count = [level * sigma for level in MAIN_LEVELS], MAIN_CYCLES
    levels = [centre + magnitudes[(index // 2) % len(magnitudes)] * (-1) ** (index + 1) for index in range(count)]
    return [levels[0]] * LATCH_WARM + levels


def noise_samples(count, sigma, generator):
    """Seeded noise of one device: samples every LATCH_STEP in a window about each rising edge."""
    window = np.arange(LATCH_WINDOW[0], LATCH_WINDOW[1] + LATCH_STEP / 2, LATCH_STEP) + LATCH_OFFSET
    values = sigma * generator.standard_normal((count, window.size))
    values[:, [0, -1]] = 0.0
    return window, values


def latch_source(levels, vcm_latch, side, window, noise):
    """One input's PWL: level steps at the falling edges, noise only near the rising edges."""
    sign = 1 if side == "p" else -1
    points = [(0.0, vcm_latch + sign * levels[0] / 2)]
    for index, level in enumerate(levels):
        base = vcm_latch + sign * level / 2
        if index:
            change = index * PERIOD
            points += [(change, vcm_latch + sign * levels[index - 1] / 2), (change + EDGE, base)]
        rising = (index + 0.5) * PERIOD
        points += [(rising + offset, base + value) for offset, value in zip(window, noise[index])]
    text = " ".join(f"{time:.6g} {value:.7g}" for time, value in points)
    return f"vnoise{side} inp_noisy_{side} 0 pwl({text})"


def latch(vdd, vddd, vcm_latch, sigma, levels, generator, latch_cell=""):
    """The latch alone with seeded noise at both inputs and a level each cycle."""
    stop = len(levels) * PERIOD + PERIOD / 4
    window, noise_p = noise_samples(len(levels), sigma, generator)
    _, noise_n = noise_samples(len(levels), sigma, generator)
    return f"""VIGIL-COMP latch noise, seeded transient
{bench.includes(top=False)}
{latch_cell}

xlatch inp inn clk outp outn vdda 0 xp xn clkb vigil_latch
* the latch's share of the wire loads that vigil_core places
xwxp xp 0 cparasitic C=3f
xwxn xn 0 cparasitic C=3f
xwclkb clkb 0 cparasitic C=6f

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* One seeded Gaussian sample of each input device every {LATCH_STEP:g} s near
* the rising edge, sigma from the device density, and none elsewhere, where
* the latch is precharged or has decided. The preamp's output resistance
* follows, because steps straight onto the gates stop the solver at the
* clock edge, and the samples are offset from the clock edges, because
* coinciding breakpoints stop it as well.
{latch_source(levels, vcm_latch, "p", window, noise_p)}
{latch_source(levels, vcm_latch, "n", window, noise_n)}
rp inp_noisy_p inp {PREAMP_OUTPUT}
rn inp_noisy_n inn {PREAMP_OUTPUT}
vck ck 0 pulse(0 {vddd} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xckbuf clk ck vddd 0 sg13g2_buf_4
* The flops' D pins (1.55 fF in the kit's typical Liberty) stand in for the
* flops, which took two thirds of each time point; they load only the SR
* stage, after the decision.
xloadp outp 0 cparasitic C=1.55f
xloadn outn 0 cparasitic C=1.55f

.save v(clk) v(outp)
.control
tran 20p {stop:.6e} 0 0.1n
wrdata latch.txt v(clk) v(outp)
.endc
.end
"""


def latch_decisions(folder, name, text, levels, vddd):
    bench.run(folder, name, text)
    wave = measure.read_table(folder / "latch.txt", ["clk", "outp"])
    ones = measure.decisions(wave["time"], wave["clk"], wave["outp"], vddd, "fall")
    if len(ones) != len(levels):
        raise measure.MeasureError(f"{name}: {len(ones)} decisions for {len(levels)} cycles")
    return list(levels[LATCH_WARM:]), list(ones[LATCH_WARM:])


def latch_noise(vdd, vddd, vcm_latch, sigma, latch_cell, folder):
    """The latch's input-referred sigma, its standard error and offset, from a pilot and a main run."""
    generator = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or 1))
    levels = latch_levels()
    inputs, ones = latch_decisions(folder, "latch_pilot", latch(vdd, vddd, vcm_latch, sigma, levels, generator,
                                                                latch_cell), levels, vddd)
    pilot, pilot_sigma, _ = measure.probit_fit(inputs, ones)
    levels = latch_levels((pilot, pilot_sigma))
    more_inputs, more_ones = latch_decisions(folder, "latch_main", latch(vdd, vddd, vcm_latch, sigma, levels,
                                                                          generator, latch_cell), levels, vddd)
    inputs += more_inputs
    ones += more_ones
    vos, fitted, error = measure.probit_fit(inputs, ones)
    return fitted, error, vos, len(inputs)


def main():
    vdd, vddd, folder = bench.corner()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    devices = headroom_devices(netlist)

    # The drawn core is flat, so the latch's own noise comes from its
    # schematic with the wire loads below; the front end is the drawn core.
    core_map, latch_source_text, latch_cell = None, netlist, ""
    if drawn_core(netlist):
        core_map = core_groups(netlist)
        if not SCHEMATIC_CORE.is_file():
            raise measure.MeasureError(f"{SCHEMATIC_CORE} is missing; run make netlists")
        latch_source_text = SCHEMATIC_CORE.read_text()
        latch_cell = subcircuit_text(latch_source_text, "vigil_latch")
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

    trip = trip_point(vdd, vddd, folder)
    decision_gain, settled_gain = front_end_gains(vdd, vddd, folder, trip)

    # latch, from its input device's density
    vcm_latch = sum(level[0]) / 2
    output = bench.run(folder, "latch_device", input_density(vdd, vcm_latch, latch_input_device(latch_source_text)))
    density = bench.values(output, "density")
    if len(density) != 1 or not density[0][0] > 0:
        raise bench.SimulationError(f"latch input density not read: {density}")
    sigma = density[0][0] / math.sqrt(2 * LATCH_STEP)
    latch_sigma, latch_error, latch_vos, count = latch_noise(vdd, vddd, vcm_latch, sigma, latch_cell, folder)

    dc_parts = {group: value / gain for group, value in grouped.items()}
    dc_parts["latch"] = latch_sigma / gain
    contributions, growth = measure.reset_referral(grouped, latch_sigma, gain, settled_gain, decision_gain)
    noise = measure.quadrature(contributions)
    print(measure.format_figure("noise_mv", noise * 1e3))
    print(measure.format_figure("noise_dc_gain_mv", measure.quadrature(dc_parts) * 1e3))
    print(measure.format_figure("decision_gain", decision_gain))
    print(measure.format_figure("settled_gain", settled_gain))
    print(measure.format_figure("front_end_gain", gain))
    print(measure.format_figure("front_end_growth", growth))
    print(measure.format_figure("gain_trip_point_mv", trip * 1e3))
    print(measure.format_figure("front_end_mv", total / gain * growth * 1e3))
    for group, value in contributions.items():
        print(measure.format_figure(f"part_{group}_mv", value * 1e3))
    print(measure.format_figure("latch_input_sigma_mv", latch_sigma * 1e3))
    print(measure.format_figure("latch_input_sigma_error_mv", latch_error * 1e3))
    print(measure.format_figure("latch_part_error_mv", latch_error / decision_gain * 1e3))
    print(measure.format_figure("latch_input_offset_mv", latch_vos * 1e3))
    print(measure.format_figure("latch_decisions", count))
    print(measure.format_figure("preamp_level_v", vcm_latch))
    for name, margin in margins.items():
        print(measure.format_figure("headroom_" + name.replace(".", "_") + "_mv", margin * 1e3))


if __name__ == "__main__":
    main()
