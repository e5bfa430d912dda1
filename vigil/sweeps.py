"""Mismatch sweeps of vigil_cal around the real-number model: draws, runs and summaries."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from vigil import agreement, bench, measure, rtl
from vigil.measure import MeasureError

ROOT = rtl.ROOT
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MISMATCH = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
CASE = ROOT / "tests/cases/logic/typical_params.txt"
MODEL = ROOT / "rtl/vigil_comp_model.sv"
TESTBENCH = ROOT / "tb/vigil_cal_sweep_tb.sv"
PARAMS_NAME = "vigil_comp_model.params"
MODEL_BENCH = "signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 --out {run}"
MODEL_BENCH_SCHEMATIC = ("signoff sim signoff/vigil_schematic.toml model --corner tt,slow,fast --samples 0 -j 3 "
                         "--out {run}")
SCHEMATIC_CONFIG = ("signoff/vigil_schematic.toml is a local copy of the sign-off configuration without the "
                    "drawn core's cell entry, so the core is simulated from its schematic")

DRAW_SEED = 2024
NOISE_SEED = 700000
UNIT_SIGMA = 0.0085     # DAC unit current, 50 mismatch samples of the whole DAC
RESIDUAL_LIMIT = 0.5e-3
CYCLE_LIMIT = 160
CORNERS = ["tt", "slow", "fast"]
LISTED = 10


# parameter files

def read_params(path, names=None):
    """A model parameter file as a dict of floats, with every name of the model given once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        plain = rtl.plain_params(text)
    except rtl.RtlError as error:
        raise MeasureError(f"{path}: {error}") from None
    params = {name: float(value) for name, value in (line.split() for line in plain.splitlines())}
    if names is None:
        names = agreement.model_names(MODEL.read_text())
    missing = [name for name in names if name not in params]
    unknown = [name for name in params if name not in names]
    if missing or unknown:
        raise MeasureError(f"{path}: parameters missing {missing}, unknown {unknown}")
    bad = [name for name, value in params.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{path}: not finite: {bad}")
    return params


# kit mismatch and the offset budget

def kit_mismatch(path=KIT_MISMATCH):
    """The kit's one-sigma mismatch parameters of sg13_lv_nmos and sg13_lv_pmos.

    delvto in V um and factuo as a fraction um, both over the root of the
    gate area, and dw, dl in m, drawn once a device.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for kind, name, value in re.findall(r"(?m)^\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)", text):
        found[(kind, name)] = float(value)
    result = {}
    for kind in ("nmos", "pmos"):
        try:
            result[kind] = {name: found[(kind, name)] for name in ("delvto", "factuo", "dw", "dl")}
        except KeyError as missing:
            raise MeasureError(f"{path}: no {kind} {missing.args[0]} mismatch parameter") from None
    return result


def device(cell, name):
    """W and L in um, fingers and multiplier of a named device in a cell's schematic."""
    path = ROOT / "cells" / f"{cell}.sch"
    for line in path.read_text().splitlines():
        match = re.match(r"C \{sg13g2_pr/sg13_lv_(nmos|pmos)\.sym\}.*\{name=(\S+) (.*)\}", line)
        if match and match.group(2) == name:
            fields = dict(item.split("=", 1) for item in match.group(3).split() if "=" in item)
            width = float(fields["w"].rstrip("u"))
            length = float(fields["l"].rstrip("u"))
            return {"kind": match.group(1), "w": width, "l": length, "ng": int(fields.get("ng", 1)),
                    "m": int(fields.get("m", 1))}
    raise MeasureError(f"{path}: no device {name}")


def pair_sigmas(kit, kind, width, length, multiplier=1, units=1):
    """Sigma of the threshold difference (V) and of the relative current-factor
    difference of two equal devices, W and L in um, as a Pelgrom reading of the kit's coefficients.

    A device drawn as `units` equal instances draws its width and length
    errors once an instance, so they average over the units.
    """
    coefficients = kit[kind]
    area = width * length * multiplier
    threshold = math.sqrt(2) * coefficients["delvto"] / math.sqrt(area)
    factor = math.sqrt(2) * math.sqrt((coefficients["factuo"] / math.sqrt(area)) ** 2
                                      + (coefficients["dw"] * 1e6 * units / width) ** 2 / units
                                      + (coefficients["dl"] * 1e6 / length) ** 2 / units)
    return threshold, factor


# matched pairs and their operating points

# Terminals are (drain, gate, source, bulk): a node name is read from the
# front end's operating point at the corner, a number is a voltage, and a
# (node, number) pair is that node's voltage plus the number.
LATCH_TERMINALS = {
    "latch input pair": (0.6, "xcore.prep", 0.25, 0.0),
    "latch NMOS cross pair": (0.9, 0.9, 0.25, 0.0),
    "latch PMOS cross pair": (0.3, ("vdda", -0.65), "vdda", "vdda"),
}
LATCH_PAIRS = ["latch input pair", "latch NMOS cross pair", "latch PMOS cross pair"]
PAIRS = [
    ("followers", "vigil_shift", "M7", "M8", ("0", "xshift.net1", "shp", "shp")),
    ("follower current sources", "vigil_shift", "M9", "M10", ("shp", "ib_shift", "vdda", "vdda")),
    ("main pair", "vigil_preamp", "M1", "M2", ("xcore.x1.net1", "shp", "xcore.x1.net3", "0")),
    ("auxiliary pair", "vigil_preamp", "M3", "M4", ("xcore.pren", "dacp", "xcore.x1.net4", "0")),
    ("bleed sources", "vigil_preamp", "M11", "M12", ("xcore.pren", "xcore.bias_bleed", "vdda", "vdda")),
] + [(label, "vigil_latch", first, second, LATCH_TERMINALS[label]) for label, first, second in (
    ("latch input pair", "M6", "M7"), ("latch NMOS cross pair", "M8", "M9"), ("latch PMOS cross pair", "M10", "M11"))]

# What is still reasoned rather than simulated, with its reason.
REASONED = {
    "latch bias": ("tail node at 0.25 V, input gates at the preamp output common mode, cross pairs at 0.65 V across gate and source",
                   "the latch has no DC operating point; the figures stand for the middle of the integration"),
}

PAIR_COUNT = 200
PAIR_SEED = 4712
GATE_STEP = 1e-3
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "temp": 27.0, "vdd": 1.2}
NETLISTS = ROOT / "build" / "netlist"
CELLS = ["vigil_core", "vigil_shift", "vigil_dac", "vigil_bias"]


def kit_environment():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                SPICE_USERINIT_DIR=str(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"))


def run_deck(folder, name, text):
    """Write and run one deck in its own folder; ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=kit_environment())
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit code {result.returncode}; see {folder / (name + '.log')}")
    return output


def printed(output, kind, names):
    """Values that `print v(NAME)` or `print i(NAME)` gave, each name exactly once and finite."""
    found = {}
    for name, value in re.findall(rf"(?m)^{kind}\((\S+)\)\s*=\s*(\S+)\s*$", output):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        text = found.get(name.lower(), [])
        if len(text) != 1:
            raise MeasureError(f"{kind}({name}) printed {len(text)} times, expected once")
        try:
            value = float(text[0])
        except ValueError:
            raise MeasureError(f"{kind}({name}) = {text[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{kind}({name}) is not finite")
        values[name] = value
    return values


def operating_nodes(pairs=PAIRS):
    nodes = set()
    for *_, terminals in pairs:
        for terminal in terminals:
            node = terminal[0] if isinstance(terminal, tuple) else terminal
            if isinstance(node, str) and node != "0":
                nodes.add(node)
    return sorted(nodes | {"vdda", "xcore.prep"})


def corner_conditions(header):
    """Process sections, temperature and supply that a run's model header sets."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"{header}: cannot read ({error.strerror})") from None
    found = {}
    for library, section in re.findall(r"(?mi)^\.lib\s+\S*corner(MOSlv|RES|CAP)\.lib\s+(\w+)\s*$", text):
        key = {"moslv": "mos", "res": "res", "cap": "cap"}[library.lower()]
        found.setdefault(key, []).append(re.sub(r"_mismatch$", "", section.lower()).split("_", 1)[1])
    for key, pattern in (("temp", r"(?mi)^\.temp\s+(\S+)\s*$"), ("vdd", r"(?mi)^\.param\s+vdd\s*=\s*(\S+)\s*$")):
        found[key] = re.findall(pattern, text)
    conditions = {}
    for key in TYPICAL:
        if len(found.get(key, [])) != 1:
            raise MeasureError(f"{header}: {len(found.get(key, []))} settings of {key}, expected one")
        conditions[key] = found[key][0]
    try:
        conditions["temp"] = float(conditions["temp"])
        conditions["vdd"] = float(conditions["vdd"])
    except ValueError:
        raise MeasureError(f"{header}: unreadable temperature or supply") from None
    return conditions


def operating_deck(nodes, conditions=TYPICAL):
    """Nominal operating point of the front end: shift cell with CAL low and the inputs at 0.3 V,
    DAC at code 0 in its search state, core with the clock low."""
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        raise MeasureError(f"no netlist of {missing} under {NETLISTS}; run make netlists")
    vdd = conditions["vdd"]
    lines = [f"VIGIL-COMP front-end operating point at mos_{conditions['mos']}, {vdd:g} V, {conditions['temp']:g} C",
             f".lib cornerMOSlv.lib mos_{conditions['mos']}", f".lib cornerRES.lib res_{conditions['res']}",
             f".lib cornerCAP.lib cap_{conditions['cap']}", f".temp {conditions['temp']:g}"]
    lines += [f".include {NETLISTS / cell}.spice" for cell in CELLS]
    lines += [bench.leaves(vdd, vdd, cal_shift=False, cal_dac=True),
              "vinp inp 0 0.3", "vinn inn 0 0.3", "vclk clk 0 0",
              ".control", "set numdgt=10", "op"] + [f"print v({node})" for node in nodes] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def terminal_voltage(terminal, voltages):
    if isinstance(terminal, tuple):
        node, shift = terminal
        return terminal_voltage(node, voltages) + float(shift)
    if isinstance(terminal, str):
        return 0.0 if terminal == "0" else voltages[terminal]
    return float(terminal)


def pair_deck(pairs, voltages, count=PAIR_COUNT, seed=PAIR_SEED, conditions=TYPICAL, units=None):
    """Every pair alone on the kit's mismatch models at its terminal voltages.

    Pair p has a nominal device (mm_ok=0), a nominal device with the gate
    moved by GATE_STEP towards more current, then `count` pairs a and b with
    mismatch. Each drain hangs on its own 0 V source, so i(vmP_K) is its current.
    units gives, by pair, the number of instances that the drawn core splits
    each device into; each is placed on its own, since the kit draws mismatch
    once an instance.
    """
    lines = [f"VIGIL-COMP matched pairs alone, {count} of each with mismatch",
             f".options seed={seed}", f".lib cornerMOSlv.lib mos_{conditions['mos']}_mismatch",
             f".temp {conditions['temp']:g}"]
    names = []
    for index, (label, cell, first, _, terminals) in enumerate(pairs):
        size = device(cell, first)
        drain, gate, source, bulk = (terminal_voltage(terminal, voltages) for terminal in terminals)
        step = GATE_STEP if size["kind"] == "nmos" else -GATE_STEP
        split = (units or {}).get(label, 1)
        if split == 1:
            model = f"sg13_lv_{size['kind']} w={size['w']:g}u l={size['l']:g}u ng={size['ng']} m={size['m']}"
        else:
            model = f"sg13_lv_{size['kind']} w={size['w'] * size['m'] / split:g}u l={size['l']:g}u ng=1 m=1"
        lines += [f"* {label}, {cell} {first}" + (f", {split} instances a device" if split > 1 else ""),
                  f"vd{index} d{index} 0 {drain:.9g}", f"vg{index} g{index} 0 {gate:.9g}",
                  f"vt{index} t{index} 0 {gate + step:.9g}",
                  f"vs{index} s{index} 0 {source:.9g}", f"vb{index} b{index} 0 {bulk:.9g}"]
        devices = [(f"p{index}n", f"g{index}", " mm_ok=0"), (f"p{index}t", f"t{index}", " mm_ok=0")]
        devices += [(f"p{index}_{copy}{side}", f"g{index}", "") for copy in range(count) for side in "ab"]
        for name, gate_node, option in devices:
            lines.append(f"vm{name} d{index} m{name} 0")
            lines += [f"x{name}{'' if split == 1 else f'_{unit}'} m{name} {gate_node} s{index} b{index} {model}{option}"
                      for unit in range(split)]
            names.append(f"vm{name}")
    lines += [".control", "set numdgt=10", "op"] + [f"print i({name})" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# the drawn core

# How each pair of the core appears in its extracted netlist: the kind, then
# for each side the gate net and a net on the drain or source.
DRAWN = {
    "main pair": ("nmos", ("shp", "x1_net1"), ("shn", "x1_net2")),
    "auxiliary pair": ("nmos", ("dacp", "pren"), ("dacn", "prep")),
    "bleed sources": ("pmos", ("bias_bleed", "pren"), ("bias_bleed", "prep")),
    "latch input pair": ("nmos", ("prep", "x2_net1"), ("pren", "x2_net2")),
    "latch NMOS cross pair": ("nmos", ("xn", "xp"), ("xp", "xn")),
    "latch PMOS cross pair": ("pmos", ("xn", "xp"), ("xp", "xn")),
}


def core_lines(cells):
    """Indices of the lines of vigil_core in a cells netlist, between .subckt and .ends."""
    lines = cells.split("\n")
    start = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+vigil_core\b", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the cells hold {len(start)} vigil_core subcircuits, not one")
    end = next((index for index in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MeasureError("vigil_core has no .ends")
    return lines, start[0], end


def drawn_sides(cells, label):
    """The line numbers of the instances on each side of a pair of the drawn core, and their sizes."""
    kind, *sides = DRAWN[label]
    lines, start, end = core_lines(cells)
    found = []
    for gate, net in sides:
        members = []
        for index in range(start + 1, end):
            words = lines[index].split()
            if len(words) < 6 or words[5].lower() != f"sg13_lv_{kind}":
                continue
            drain, gate_net, source = (word.lower() for word in words[1:4])
            if gate_net == gate and net in (drain, source):
                size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                members.append((index, size.get("w"), size.get("l"), size.get("m", "1")))
        found.append(members)
    first, second = found
    if not first or sorted(size[1:] for size in first) != sorted(size[1:] for size in second):
        raise MeasureError(f"{label}: {len(first)} and {len(second)} drawn instances of unequal sizes")
    return [[member[0] for member in side] for side in found], first[0][1:]


def drawn_units(cells, pairs=PAIRS):
    """By pair of the core, the number of instances that the drawn core splits each device into.

    Every instance must have the same size, and together they must have the
    schematic's width and length.
    """
    units = {}
    for label, cell, first, _, _ in pairs:
        if label not in DRAWN:
            continue
        (side, _), (width, length, multiplier) = drawn_sides(cells, label)
        size = device(cell, first)
        try:
            drawn_width = float(width.rstrip("u")) * len(side) * float(multiplier)
            drawn_length = float(length.rstrip("u"))
        except (AttributeError, ValueError):
            raise MeasureError(f"{label}: unreadable drawn size w={width} l={length}") from None
        if not (math.isclose(drawn_width, size["w"] * size["m"], rel_tol=1e-6)
                and math.isclose(drawn_length, size["l"], rel_tol=1e-6)) or multiplier != "1":
            raise MeasureError(f"{label}: drawn as {len(side)} x {width}/{length} m={multiplier}, "
                               f"the schematic has {size['w']:g}u/{size['l']:g}u")
        units[label] = len(side)
    return units


def with_gate_sources(cells, label):
    """The cells with the gates of one pair of the drawn core behind a DC source a side.

    The sources put +latch_sense/2 on side a's gates and -latch_sense/2 on
    side b's, so latch_sense acts as a threshold difference of the pair.
    """
    (first, second), _ = drawn_sides(cells, label)
    lines, _, end = core_lines(cells)
    _, (gate_a, _), (gate_b, _) = DRAWN[label]
    for indices, net in ((first, "sense_a"), (second, "sense_b")):
        for index in indices:
            words = lines[index].split()
            words[2] = net
            lines[index] = " ".join(words)
    lines[end:end] = [f"vsense_a sense_a {gate_a} dc {{latch_sense/2}}",
                      f"vsense_b sense_b {gate_b} dc {{-latch_sense/2}}"]
    return "\n".join(lines)


def pair_figures(currents, pairs, count=PAIR_COUNT):
    """Per pair: nominal current (A), gm/Id (1/V), sigma of the relative current difference of
    a and b at equal terminals, and that sigma over gm/Id, the gate-voltage difference at equal currents (V)."""
    figures = {}
    for index, (label, *_) in enumerate(pairs):
        nominal = abs(currents[f"vmp{index}n"])
        stepped = abs(currents[f"vmp{index}t"])
        if nominal <= 0 or stepped <= nominal:
            raise MeasureError(f"{label}: the gate step gave {stepped:g} A from {nominal:g} A")
        gm_id = math.log(stepped / nominal) / GATE_STEP
        first = np.abs([currents[f"vmp{index}_{copy}a"] for copy in range(count)])
        second = np.abs([currents[f"vmp{index}_{copy}b"] for copy in range(count)])
        if np.any(first + second <= 0):
            raise MeasureError(f"{label}: a copy without current")
        relative = (first - second) / ((first + second) / 2)
        spread = float(relative.std(ddof=1))
        figures[label] = {"current": nominal, "gm_id": gm_id, "relative": spread, "gate": spread / gm_id}
    return figures


def pair_mismatch(work, pairs=PAIRS, count=PAIR_COUNT, conditions=TYPICAL, units=None):
    """The front end's operating point, then every pair alone at it; voltages and pair figures."""
    folder = Path(work) / "pairs"
    nodes = operating_nodes(pairs)
    voltages = printed(run_deck(folder, "operating", operating_deck(nodes, conditions)), "v", nodes)
    text, names = pair_deck(pairs, voltages, count, conditions=conditions, units=units)
    currents = printed(run_deck(folder, "pairs", text), "i", names)
    return voltages, pair_figures(currents, pairs, count)


# the latch pairs' weights on the drawn core

LATCH_SENSE = 20e-3
LATCH_SPAN = 12e-3
LATCH_STEPS = 10


def latch_trip(task):
    """Trip point at the comparator input (V) of one corner of a model run, with one latch pair's
    gates moved apart by `sense` volts. Runs in a worker process of its own."""
    folder, header, cells, sense = task
    sys.path.insert(0, str(ROOT / "benches"))
    import latch_trip as trip_bench
    import offset as offset_bench
    vdd, vddd = trip_bench.corner_supplies(Path(header).read_text())
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    decide = offset_bench.decider(vdd, vddd, folder, "trip",
                                  header=f".include {header}\n.param latch_sense={sense:.9g}")
    return measure.bisect(decide, -LATCH_SPAN, LATCH_SPAN, LATCH_STEPS)


def latch_weights(model_run, corners, work, jobs, labels=LATCH_PAIRS):
    """By corner and latch pair, the comparator's trip point moved per volt of threshold difference.

    Each pair's gates on the extracted core of the model run's corner folder
    get +/-LATCH_SENSE/2 and then the opposite, and the offset bench's
    bisection finds the trip point each way.
    """
    from concurrent.futures import ProcessPoolExecutor
    run = Path(model_run).resolve()
    os.environ["SPICE_USERINIT_DIR"] = str(run / "spice")
    tasks = []
    for corner in corners:
        source = run / "spec" / "model" / corner
        header, cells = source / "header.spice", source / "cells.spice"
        if not header.is_file() or not cells.is_file():
            raise MeasureError(f"{source}: no header.spice or cells.spice")
        for label in labels:
            folder = (Path(work) / "latch" / corner / label.replace(" ", "_")).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(with_gate_sources(cells.read_text(), label))
            for sign in (1, -1):
                tasks.append(((corner, label, sign), (folder / ("plus" if sign > 0 else "minus"), header,
                                                     folder / "cells.spice", sign * LATCH_SENSE)))
    for _, task in tasks:
        task[0].mkdir(parents=True, exist_ok=True)
    try:
        with ProcessPoolExecutor(max(1, jobs)) as pool:
            trips = dict(zip((key for key, _ in tasks), pool.map(latch_trip, [task for _, task in tasks])))
    except (bench.SimulationError, MeasureError) as error:
        raise MeasureError(f"latch weights: {error}") from None
    return {corner: {label: (trips[(corner, label, 1)] - trips[(corner, label, -1)]) / (2 * LATCH_SENSE)
                     for label in labels} for corner in corners}


def budget_rows(kit, params, figures, load_sigma, load_drop_v, latch, pairs=PAIRS, units=None):
    """Input-referred sigma of each matched pair (V).

    Each row is (label, devices, current, gm/Id, Pelgrom reading at the gate,
    kit run at the gate, weight to the input, input-referred sigma from the
    kit run), with the gate figures in V. figures comes from pair_figures;
    params gives follower_gain, preamp_gain and gm_ratio (the model's own
    figures), which refer the front end's pairs through the settled gain.
    latch gives each latch pair's weight as simulated on the drawn core.
    load_sigma is the relative sigma of one preamp load resistor and
    load_drop_v the drop across it. units gives the instances a device of
    the drawn core is split into.
    """
    follower = params["follower_gain"]
    front_end = follower * params["preamp_gain"]
    auxiliary = abs(params["gm_ratio"])
    try:
        follower_gm_id = figures["followers"]["gm_id"]
        main = figures["main pair"]
        bleed = figures["bleed sources"]
    except KeyError as missing:
        raise MeasureError(f"no kit run of the {missing.args[0]}") from None
    main_gm = main["gm_id"] * main["current"]
    weights = {
        "followers": 1.0,
        "follower current sources": figures["follower current sources"]["gm_id"] / follower_gm_id,
        "main pair": 1.0 / follower,
        "auxiliary pair": auxiliary / follower,
        "bleed sources": bleed["gm_id"] * bleed["current"] / (main_gm * follower),
    }
    for label in LATCH_PAIRS:
        if label not in latch:
            raise MeasureError(f"no simulated weight of the {label}")
        weights[label] = abs(latch[label])
    rows = []
    for label, cell, first, second, _ in pairs:
        a, b = device(cell, first), device(cell, second)
        if a != b:
            raise MeasureError(f"{cell} {first} and {second} are not a matched pair")
        if label not in figures:
            raise MeasureError(f"no kit run of the {label}")
        figure = figures[label]
        split = (units or {}).get(label, 1)
        threshold, factor = pair_sigmas(kit, a["kind"], a["w"], a["l"], a["m"], split)
        pelgrom = math.hypot(threshold, factor / figure["gm_id"])
        size = f"{a['kind']} {a['w']:g}/{a['l']:g}, {a['ng']} finger{'s' if a['ng'] > 1 else ''}"
        if split > 1:
            size += f", drawn as {split}"
        rows.append((label, f"{cell} {first}/{second}, {size}", figure["current"], figure["gm_id"], pelgrom,
                     figure["gate"], weights[label], figure["gate"] * weights[label]))
    load = math.sqrt(2) * load_sigma * load_drop_v / front_end
    rows.append(("preamp loads", "vigil_preamp R1/R2, rppd 1/26", None, None, None, None, None, load))
    return rows


def budget_total(rows):
    return math.sqrt(sum(row[-1] ** 2 for row in rows))


def pelgrom_total(rows):
    """The same total with each pair's Pelgrom reading in place of its kit run."""
    return math.sqrt(sum((row[-1] if row[4] is None else row[4] * row[6]) ** 2 for row in rows))


def sigma_interval(sigma, samples):
    """95 % interval of a sigma estimated from `samples` normal samples."""
    from statistics import NormalDist
    dof = samples - 1
    # Wilson-Hilferty approximation of the chi-square quantiles
    def chi2(p):
        z = NormalDist().inv_cdf(p)
        return dof * (1 - 2 / (9 * dof) + z * math.sqrt(2 / (9 * dof))) ** 3
    return sigma * math.sqrt(dof / chi2(0.975)), sigma * math.sqrt(dof / chi2(0.025))


# draws

def draws(count, seed, offset_sigma, systematic, unit_sigma=UNIT_SIGMA):
    """Offsets (V) and the seven DAC bit weights (units) of `count` mismatch draws.

    A bit of 2^k units is one stack, so its relative sigma is the unit's over
    the root of 2^k.
    """
    if count < 1:
        raise MeasureError("at least one draw")
    generator = np.random.default_rng(seed)
    offsets = systematic + offset_sigma * generator.standard_normal(count)
    nominal = 2.0 ** np.arange(7)
    weights = nominal * (1 + unit_sigma / np.sqrt(nominal) * generator.standard_normal((count, 7)))
    return offsets, weights


def write_draws(path, offsets, weights):
    lines = [f"{index} {offset:.9e} " + " ".join(f"{w:.9f}" for w in row)
             for index, (offset, row) in enumerate(zip(offsets, weights))]
    Path(path).write_text("\n".join(lines) + "\n")


# DNL

def dnl(weights):
    """DNL in LSB of every magnitude transition m -> m + 1 (an end-point LSB), one row a draw."""
    array = np.atleast_2d(np.asarray(weights, dtype=float))
    if array.shape[1] != 7 or not np.all(np.isfinite(array)):
        raise MeasureError("weights must be rows of seven finite numbers")
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(7)) & 1
    levels = array @ bits.T
    lsb = levels[:, -1] / 127
    if np.any(lsb <= 0):
        raise MeasureError("a DAC with no positive full scale")
    return np.diff(levels, axis=1) / lsb[:, None] - 1


def worst(values):
    """Largest magnitude of each row, keeping its sign."""
    array = np.atleast_2d(values)
    index = np.argmax(np.abs(array), axis=1)
    return array[np.arange(array.shape[0]), index]


# the sweep testbench

RESULT_NAMES = ["draw", "sign_clean", "mag_clean", "cycles_clean", "sign_noisy", "mag_noisy", "cycles_noisy",
                "residual_clean", "residual_noisy", "search_noisy"]


def read_results(path, count):
    """The testbench's table of one corner, one row a draw, every draw in order."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(RESULT_NAMES):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(RESULT_NAMES)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append(values)
    table = np.array(rows).reshape(-1, len(RESULT_NAMES))
    if table.shape[0] != count or not np.array_equal(table[:, 0], np.arange(count)):
        raise MeasureError(f"{path}: {table.shape[0]} draws, expected {count} in order")
    return {name: table[:, index] for index, name in enumerate(RESULT_NAMES)}


def read_log(text, half_unit):
    """Trim range (positive and negative reach, V) that the testbench printed once.

    The testbench also prints the half unit that the model loaded, which must
    be the corner's `dac_weight_half`.
    """
    ranges = re.findall(r"(?m)^trim_range_v = (\S+) (\S+)\s*$", text)
    halves = re.findall(r"(?m)^half_unit = (\S+)\s*$", text)
    if len(ranges) != 1 or len(halves) != 1:
        raise MeasureError(f"testbench printed the trim range {len(ranges)} and the half unit {len(halves)} times")
    try:
        positive, negative = (float(value) for value in ranges[0])
        printed = float(halves[0])
    except ValueError:
        raise MeasureError(f"unreadable trim range {ranges[0]} or half unit {halves[0]}") from None
    if not positive > 0 > negative:
        raise MeasureError(f"trim range {positive:g} V and {negative:g} V do not straddle zero")
    if not math.isclose(printed, half_unit, rel_tol=1e-6, abs_tol=1e-12):
        raise MeasureError(f"the model loaded a half unit of {printed:g}, the parameter file gives {half_unit:g}")
    return positive, negative


def code_index(sign, magnitude):
    """Position of a code on the calibrated levels: +m is m and -m is -m - 1.

    With the half unit on the bus, -0 and +0 sit one step apart, so TRIM_S
    alone can move a code by a step.
    """
    magnitude = np.asarray(magnitude)
    return np.where(np.asarray(sign) > 0, magnitude, -magnitude - 1)


def calibration_figures(results, offsets, trim_range):
    """Summary of one corner's sweep."""
    residual = results["residual_noisy"]
    clean = results["residual_clean"]
    off = (code_index(results["sign_noisy"], results["mag_noisy"])
           - code_index(results["sign_clean"], results["mag_clean"]))
    cycles = np.concatenate([results["cycles_clean"], results["cycles_noisy"]])
    positive, negative = trim_range
    # a positive code raises the trip point, so it nulls a negative offset
    beyond = (offsets < -positive) | (offsets > -negative)
    return {
        "draws": residual.size,
        "residual": residual,
        "clean": clean,
        "search": results["search_noisy"],
        "over_limit": np.flatnonzero(np.abs(residual) > RESIDUAL_LIMIT),
        "over_limit_clean": int(np.count_nonzero(np.abs(clean) > RESIDUAL_LIMIT)),
        "over_limit_search": int(np.count_nonzero(np.abs(results["search_noisy"]) > RESIDUAL_LIMIT)),
        "code_off": off,
        "cycles_min": int(cycles.min()),
        "cycles_max": int(cycles.max()),
        "unfinished": np.flatnonzero((results["cycles_clean"] < 0) | (results["cycles_clean"] > CYCLE_LIMIT)
                                     | (results["cycles_noisy"] < 0) | (results["cycles_noisy"] > CYCLE_LIMIT)),
        "full_scale": int(np.count_nonzero(results["mag_clean"] == 127)),
        "beyond": beyond,
    }


# markdown

def histogram_table(values, edges, unit, scale=1.0):
    edges = np.asarray(edges, dtype=float) + 0.0  # no "-0" label
    counts, _ = np.histogram(np.asarray(values) * scale, bins=edges)
    below = int(np.count_nonzero(np.asarray(values) * scale < edges[0]))
    above = int(np.count_nonzero(np.asarray(values) * scale >= edges[-1]))
    lines = [f"| Bin ({unit}) | Count |", "|---|---|"]
    if below:
        lines.append(f"| below {edges[0]:g} | {below} |")
    for low, high, number in zip(edges[:-1], edges[1:], counts):
        lines.append(f"| {low:g} to {high:g} | {number} |")
    if above:
        lines.append(f"| {edges[-1]:g} and above | {above} |")
    return "\n".join(lines)


def draw_count(number):
    return {0: "no draw", 1: "one draw"}.get(number, f"{number} draws")


def make_command(arguments):
    words = "make sweeps"
    model_run = getattr(arguments, "model_run", None)
    if not arguments.case and model_run and core_of_run(model_run) == "schematic":
        # the model bench ran by hand on the schematic, so make must not rerun it on the drawn core
        words = f"make sweep-{arguments.sweep} SWEEP_MODEL="
    if arguments.case:
        words += " SWEEP_SOURCE=case"
    if arguments.draws != 10000:
        words += f" SWEEP_DRAWS={arguments.draws}"
    return words


def sweep_command(arguments):
    return " ".join(["python3 -m vigil.sweeps"] + arguments.argv)


def revision():
    """Short commit of the tree, and whether files other than the sweep results differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/sweeps"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"cannot read the commit of {ROOT}: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def generated_line(arguments):
    return (f"Generated by `{make_command(arguments)}` on {revision()}, through "
            f"`{sweep_command(arguments)}`. Edit vigil/sweeps.py or tb/vigil_cal_sweep_tb.sv, not this file.")


def source_words(arguments):
    if arguments.case:
        return ("the testbench's typical figures (tests/cases/logic/typical_params.txt), which are "
                "not a corner's measurement")
    if core_of_run(arguments.model_run) == "schematic":
        return (f"the model bench on the schematic core, `{MODEL_BENCH_SCHEMATIC.format(run=arguments.model_run)}`, "
                f"which wrote each corner's {PARAMS_NAME} ({SCHEMATIC_CONFIG})")
    return (f"the model bench on the drawn core, `{MODEL_BENCH.format(run=arguments.model_run)}`, which wrote "
            f"each corner's {PARAMS_NAME}")


def core_of_run(run):
    """Whether a signoff sim folder simulated the drawn core (extracted) or its schematic."""
    found = sorted(Path(run).glob("spec/*/*/cells.spice"))
    if not found:
        raise MeasureError(f"{run}: no cells.spice of any bench")
    kinds = {"extracted" if "* vigil_core, extracted" in path.read_text() else "schematic" for path in found}
    if len(kinds) != 1:
        raise MeasureError(f"{run}: both the drawn core and its schematic were simulated")
    return kinds.pop()


# runs

def find_params(run, corner):
    """The parameter file that the model bench left for one corner under a signoff sim folder."""
    found = sorted(Path(run).glob(f"spec/model/{corner}/**/{PARAMS_NAME}"))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} {PARAMS_NAME} files for corner {corner}, expected one")
    return found[0]


def corner_params(arguments):
    if arguments.case:
        return {"case": Path(arguments.case)}
    return {corner: find_params(arguments.model_run, corner) for corner in CORNERS}


RPPD_COUNT = 200
RPPD_SEED = 4711


def rppd_mismatch(work, conditions=TYPICAL):
    """Relative sigma and mean drop of the preamp load (rppd 1/26 um at 40 uA) over RPPD_COUNT kit resistors."""
    folder = Path(work) / "rppd"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"VIGIL-COMP preamp load mismatch, {RPPD_COUNT} rppd 1u x 26u at 40 uA",
             f".options seed={RPPD_SEED}", f".lib cornerRES.lib res_{conditions['res']}_mismatch",
             f".temp {conditions['temp']:g}"]
    for index in range(RPPD_COUNT):
        lines += [f"i{index} 0 n{index} 40u", f"xr{index} n{index} 0 0 rppd w=1e-6 l=26e-6 b=0 m=1"]
    lines += [".control", "op"] + [f"print v(n{index})" for index in range(RPPD_COUNT)] + [".endc", ".end"]
    (folder / "rppd.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=str(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"))
    result = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=300)
    output = result.stdout + result.stderr
    (folder / "rppd.log").write_text(output)
    values = [float(v) for v in re.findall(r"(?m)^v\(n\d+\) = (\S+)", output)]
    if result.returncode != 0 or len(values) != RPPD_COUNT:
        raise MeasureError(f"rppd mismatch run: {len(values)} of {RPPD_COUNT} values; see {folder / 'rppd.log'}")
    array = np.array(values)
    return float(array.std(ddof=1) / array.mean()), float(array.mean())


def derive(params_files, work, model_run, jobs=2):
    """Each corner's parameters, budget rows and derived offset sigma, and the runs behind them.

    The operating point, the pairs and the loads run at the corner's own
    process, temperature and supply, read from the model run's header of
    that corner, and the latch pairs' weights on its extracted core.
    """
    kit = kit_mismatch()
    # a parameter file of no corner (--case) takes the runs of tt
    sources = {corner: corner if corner in CORNERS else "tt" for corner in params_files}
    folders = {corner: Path(model_run) / "spec" / "model" / source for corner, source in sources.items()}
    if core_of_run(model_run) != "extracted":
        raise MeasureError(f"{model_run}: the model bench did not simulate the drawn core")
    weights = latch_weights(model_run, sorted(set(sources.values())), work, jobs)
    derived = {}
    for corner, path in params_files.items():
        params = read_params(path)
        conditions = corner_conditions(folders[corner] / "header.spice")
        try:
            units = drawn_units((folders[corner] / "cells.spice").read_text())
        except OSError as error:
            raise MeasureError(f"{folders[corner]}: no cells.spice ({error.strerror})") from None
        latch = weights[sources[corner]]
        folder = Path(work) / corner
        load_sigma, _ = rppd_mismatch(folder, conditions)
        voltages, figures = pair_mismatch(folder, conditions=conditions, units=units)
        load_drop = voltages["vdda"] - voltages["xcore.prep"]
        rows = budget_rows(kit, params, figures, load_sigma, load_drop, latch, units=units)
        derived[corner] = {"path": Path(path), "params": params, "rows": rows, "sigma": budget_total(rows),
                           "conditions": conditions, "units": units, "latch": latch,
                           "load_sigma": load_sigma, "load_drop": load_drop, "voltages": voltages,
                           "figures": figures}
    return derived, kit


def prepare(params_files, count, work, model_run, jobs=2):
    """Each corner's derived offset sigma and budget, and its draws."""
    derived, kit = derive(params_files, work, model_run, jobs)
    for entry in derived.values():
        entry["offsets"], entry["weights"] = draws(count, DRAW_SEED, entry["sigma"], entry["params"]["vos_v"])
    return derived, {"kit": kit}


def run_testbench(prepared, work, jobs, with_draws=True):
    """Build the sweep testbench once and run it at every corner, `jobs` at a time.

    Without draws each run only prints the corner's trim range.
    """
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = rtl.build([TESTBENCH, ROOT / "rtl/vigil_cal.sv", MODEL], "vigil_cal_sweep_tb",
                        work / "vigil_cal_sweep_tb.vvp", work)
    pending = list(prepared)
    running = []
    while pending or running:
        while pending and len(running) < max(1, jobs):
            corner = pending.pop(0)
            entry = prepared[corner]
            plain = work / f"{corner}_params.txt"
            plain.write_text(rtl.plain_params(entry["path"].read_text()))
            draws_file = work / f"{corner}_draws.txt"
            if with_draws:
                write_draws(draws_file, entry["offsets"], entry["weights"])
            else:
                draws_file.write_text("")
            arguments = [f"+sweep_params={plain}", f"+sweep_draws={draws_file}",
                         f"+sweep_out={work / (corner + '_results.txt')}", f"+sweep_seed={NOISE_SEED}"]
            log = open(work / f"{corner}_sweep.log", "w")
            running.append((corner, subprocess.Popen(["vvp", "-n", str(program)] + arguments, cwd=work,
                                                     stdout=log, stderr=subprocess.STDOUT), log))
        corner, process, log = running.pop(0)
        process.wait()
        log.close()
        text = (work / f"{corner}_sweep.log").read_text()
        if process.returncode != 0 or "sweep done" not in text or rtl.RUNTIME_PROBLEM.search(text):
            for _, other, other_log in running:
                other.kill()
                other.wait()
                other_log.close()
            raise MeasureError(f"sweep of {corner} failed; see {work / (corner + '_sweep.log')}")
        entry = prepared[corner]
        entry["trim_range"] = read_log(text, entry["params"]["dac_weight_half"])
        if with_draws:
            entry["results"] = read_results(work / f"{corner}_results.txt", entry["offsets"].size)
    return prepared


def calibration_report(arguments, prepared):
    out = [
        "# Calibration sweep on the model",
        "",
        generated_line(arguments),
        "",
        f"Each draw gives the comparator an offset and the DAC its seven bit weights, and vigil_cal calibrates the model twice in one Icarus run, once without noise and once with the corner's noise (`noise_v`). The parameters come from {source_words(arguments)}. The residual is the model's own noise-free trip point at the code that the search ended on, taken with CAL low, so the DAC's half unit (the corner's `dac_weight_half`) has joined the bus of the code's sign. The search-state column gives the same trip point without the half unit, as the controller saw it during the search.",
        "",
        f"Offsets are drawn about the corner's `vos_v` with the sigma derived from that corner's gains as in the offset sweep, and each bit of 2^k units with a relative sigma of {UNIT_SIGMA * 100:g} % over the root of 2^k. The half unit is not drawn. The draws come from numpy default_rng with seed {DRAW_SEED}, and the noisy search of draw n seeds the model with {NOISE_SEED} + n.",
        "",
        "| Corner | Noise (mV) | Half unit (LSB) | Offset sigma (mV) | Residual sigma (mV) | Worst residual (mV) | Above 0.5 mV | Above 0.5 mV without noise | Search-state sigma (mV) | Codes off by noise | Cycles to done | Unfinished or over 160 |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    details = []
    failures = []
    for corner, entry in prepared.items():
        params = entry["params"]
        figures = calibration_figures(entry["results"], entry["offsets"], entry["trim_range"])
        off = figures["code_off"]
        cycles = (f"{figures['cycles_min']}" if figures["cycles_min"] == figures["cycles_max"]
                  else f"{figures['cycles_min']} to {figures['cycles_max']}")
        out.append(f"| {corner} | {params['noise_v'] * 1e3:.3f} | {params['dac_weight_half']:.4f} | "
                   f"{entry['sigma'] * 1e3:.2f} | {figures['residual'].std() * 1e3:.3f} | "
                   f"{np.abs(figures['residual']).max() * 1e3:.3f} | {figures['over_limit'].size} | "
                   f"{figures['over_limit_clean']} | {figures['search'].std() * 1e3:.3f} | "
                   f"{np.count_nonzero(off)} | {cycles} | {figures['unfinished'].size} |")
        values, counts = np.unique(off, return_counts=True)
        spread = ", ".join(f"{int(v):+d}: {c}" for v, c in zip(values, counts) if v != 0) or "none"
        positive, negative = entry["trim_range"]
        edges = np.round(np.arange(-0.5, 0.5001, 0.05), 3)
        details += [
            "",
            f"## {corner}",
            "",
            f"Parameters from {entry['path']}. The draws' offsets have a sigma of {entry['sigma'] * 1e3:.2f} mV about {params['vos_v'] * 1e3:.2f} mV, and the search reaches {negative * 1e3:.2f} to {positive * 1e3:.2f} mV at the corner's own weights, and {draw_count(int(np.count_nonzero(figures['beyond'])))} lay beyond it. Without noise, {draw_count(figures['full_scale'])} ended at full scale. Noisy code minus noise-free code, in steps on the calibrated levels (where -0 and +0 are one step apart), with the number of draws: {spread}.",
            "",
            "Residual at the noisy end code with CAL low:",
            "",
            histogram_table(figures["residual"], edges, "mV", 1e3),
            "",
            "The same code in the search state, without the half unit:",
            "",
            histogram_table(figures["search"], edges, "mV", 1e3),
        ]
        for label, indices in (("above 0.5 mV", figures["over_limit"]), ("unfinished or over 160 cycles", figures["unfinished"])):
            if indices.size:
                failures.append((corner, label, indices, entry, figures))

    out += ["", "## Failures", ""]
    if not failures:
        out.append("No draw at any corner ended above 0.5 mV or took more than 160 cycles.")
    for corner, label, indices, entry, figures in failures:
        results = entry["results"]
        out += [f"{indices.size} draws at {corner} {label}, {int(np.count_nonzero(figures['beyond'][indices]))} of them with an offset beyond the trim range. The first {min(LISTED, indices.size)}:", "",
                "| Draw | Offset (mV) | Code | Residual (mV) | Cycles |", "|---|---|---|---|---|"]
        for index in indices[:LISTED]:
            code = f"{'+' if results['sign_noisy'][index] else '-'}{int(results['mag_noisy'][index])}"
            out.append(f"| {index} | {entry['offsets'][index] * 1e3:.3f} | {code} | "
                       f"{results['residual_noisy'][index] * 1e3:.3f} | {int(results['cycles_noisy'][index])} |")
        out.append("")
    return "\n".join(out + details).rstrip("\n") + "\n"


def offset_report(arguments, prepared, runs):
    reference = "tt" if "tt" in prepared else next(iter(prepared))
    kit = runs["kit"]
    work = Path(arguments.work) / "offset"
    out = [
        "# Untrimmed offset of the model",
        "",
        generated_line(arguments),
        "",
        f"The model's offset sigma is derived from device mismatch, not set to the transistors' figure. Every matched pair of the front end is simulated alone on the kit's mismatch models at its own operating point, and its offset at its own gate is weighted by what one volt there is worth at the comparator input. The weights of the followers and the preamp use the model's own parameters at each corner (follower gain, preamp gain and the auxiliary to main gm ratio), from {source_words(arguments)}. The weights of the three latch pairs are simulated on the drawn core at each corner.",
        "",
        f"At each corner the sweep first runs the nominal operating point of the schematic front end (the netlists under build/netlist, shift cell with CAL low and both inputs at 0.3 V, DAC at code 0 in its search state, latch clock low) at the corner's own process, temperature and supply, which it reads from the model bench's model header of that corner. It then places {PAIR_COUNT} copies of every pair in one deck on that process's mismatch section with ngspice seed {PAIR_SEED}, with the four terminals of each device held at the operating point's voltages, and takes the sigma of the relative current difference within a copy. A nominal device (`mm_ok=0`) at the same voltages gives the current, and one with its gate moved by {GATE_STEP * 1e3:g} mV gives gm/Id. The current sigma over gm/Id is the gate-voltage difference at equal currents, the pair's offset at its gate. The decks are written and run by the sweep under {work}/CORNER/pairs.",
        "",
        "The kit draws its width, length, threshold and current-factor errors once an instance. The drawn core splits most of its devices into single-finger instances, so each pair of the core is placed as the extracted netlist of the model run has it, and its width and length errors average over the instances. The sweep checks that the instances of each side add up to the schematic's device.",
        "",
        "| Pair | Instances a device in the drawn core |",
        "|---|---|",
    ]
    units = prepared[reference]["units"]
    for label, count in units.items():
        out.append(f"| {label} | {count} |")
    out += [
        "",
        f"The preamp loads were run on the kit in the same way: {RPPD_COUNT} rppd resistors of 1 by 26 um at 40 uA on the corner's resistor mismatch section with ngspice seed {RPPD_SEED} give the relative sigma of one resistor, and the operating point gives the drop across it (VDDA less PREP).",
        "",
        "## Latch pairs",
        "",
        f"The latch has no DC operating point, so its pairs are weighted by simulation. On the extracted core of the model bench's run at each corner, the gates of each side of a latch pair are moved behind a DC source, +{LATCH_SENSE * 1e3 / 2:g} mV on one side and -{LATCH_SENSE * 1e3 / 2:g} mV on the other and then the other way round, and the offset bench's deck (benches/offset.py) finds the trip point at the comparator input each way by bisection over +/-{LATCH_SPAN * 1e3:g} mV in {LATCH_STEPS} halvings. The weight is the difference of the two trip points over {2 * LATCH_SENSE * 1e3:g} mV, so it holds the gain that the front end has reached when the latch decides and the latch's own referral from a cross pair to its input. These runs are under {work}/latch. Beside them is one over the model's `decision_gain`, the weight that the latch input pair would have if the latch weighed only the preamp output at 0.2 ns after the edge.",
        "",
        "| Corner | " + " | ".join(LATCH_PAIRS) + " | 1 / decision_gain |",
        "|---|" + "---|" * (len(LATCH_PAIRS) + 1),
    ]
    for corner, entry in prepared.items():
        out.append(f"| {corner} | " + " | ".join(f"{entry['latch'][label]:+.4f}" for label in LATCH_PAIRS)
                   + f" | {1 / entry['params']['decision_gain']:.4f} |")
    out += [
        "",
        "The latch's gate figures come from the pairs run alone at a reasoned bias, given below. For these small devices the threshold term is most of the figure, so the bias matters little.",
    ]
    for corner, entry in prepared.items():
        params, conditions = entry["params"], entry["conditions"]
        out += [
            "",
            f"## Budget at {corner}",
            "",
            f"At mos_{conditions['mos']}, res_{conditions['res']}, {conditions['temp']:g} C and {conditions['vdd']:g} V, with a follower gain of {params['follower_gain']:g}, a preamp gain of {params['preamp_gain']:g} and a gm ratio of {abs(params['gm_ratio']):g}. The loads' sigma is {entry['load_sigma'] * 100:.2f} % a resistor at a drop of {entry['load_drop']:.3f} V.",
            "",
            "| Pair | Devices | Current (uA) | gm/Id (1/V) | Pelgrom reading at the gate (mV) | Kit run at the gate (mV) | Weight to the input | At the input (mV) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for label, devices, current, gm_id, pelgrom, gate, weight, referred in entry["rows"]:
            if gate is None:
                out.append(f"| {label} | {devices} | | | | | | {referred * 1e3:.3f} |")
            else:
                out.append(f"| {label} | {devices} | {current * 1e6:.1f} | {gm_id:.2f} | {pelgrom * 1e3:.3f} | "
                           f"{gate * 1e3:.3f} | {weight:.4f} | {referred * 1e3:.3f} |")
        out += [
            f"| total | root sum of squares | | | | | | {entry['sigma'] * 1e3:.2f} |",
            "",
            f"With the Pelgrom readings in place of the kit runs, the same weights give {pelgrom_total(entry['rows']) * 1e3:.2f} mV.",
        ]
    out += [
        "",
        "## How the budget is read",
        "",
        f"The Pelgrom reading is the kit's coefficients taken as sigma of `delvto` and `factuo` over the root of the gate area (nmos {kit['nmos']['delvto'] * 1e3:g} mV um and {kit['nmos']['factuo'] * 100:g} % um, pmos {kit['pmos']['delvto'] * 1e3:g} mV um and {kit['pmos']['factuo'] * 100:g} % um, from {KIT_MISMATCH.name}) with the width and length errors `dw` {kit['nmos']['dw'] * 1e9:g} nm and `dl` {kit['nmos']['dl'] * 1e9:g} nm an instance, the current-factor part over the pair's simulated gm/Id.",
        "",
        "The weights are 1 for the followers, the ratio of the current sources' gm/Id to the followers' for their current sources, one over the follower gain for the main pair and the gm ratio over the follower gain for the auxiliary pair. The bleed sources' current error is divided by the main pair's gm and the follower gain, and the loads' by the settled gain of the followers and the preamp. The latch pairs take their simulated weights.",
        "",
        "Terminal voltages from the operating points (V):",
        "",
        "| Node | " + " | ".join(prepared) + " |",
        "|---|" + "---|" * len(prepared),
    ]
    for node in sorted(prepared[reference]["voltages"]):
        out.append(f"| {node} | " + " | ".join(f"{entry['voltages'][node]:.4f}" for entry in prepared.values()) + " |")
    out += [
        "",
        "Still reasoned, not simulated:",
        "",
        "| Figure | Value | Reason |",
        "|---|---|---|",
    ]
    for key, (value, reason) in REASONED.items():
        out.append(f"| {key} | {value} | {reason} |")
    out += [
        "",
        "Parts left out: cascodes (their offset is divided by their own gain), tail and bias mirrors (common to both sides), the switches (no DC current), the DAC at code 0 (no current in its loads), the neutralizers (capacitors), the latch's clock devices, precharge devices, SR stage and equalizer, and any systematic layout offset, which the model takes from `vos_v`.",
        "",
        "## Against the transistors",
        "",
        "`make offset-sigma` compares this derivation with the offset bench's mismatch samples on the drawn core at tt, slow and fast, in the report \"Untrimmed offset sigma: model against the drawn core\".",
        "",
        "## Corners",
        "",
        f"{arguments.draws} draws a corner (seed {DRAW_SEED}, numpy default_rng) about the corner's `vos_v`. The trim range is the search's reach at full scale with the corner's own weights, printed by the model in tb/vigil_cal_sweep_tb.sv.",
        "",
        "| Corner | Follower gain | Preamp gain | Gain at the decision | gm ratio | Derived sigma (mV) | vos_v (mV) | Draws' sigma (mV) | Largest draw (mV) | Trim range (mV) | Draws beyond it |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, item in prepared.items():
        figures = item["params"]
        offsets = item["offsets"]
        positive, negative = item["trim_range"]
        beyond = int(np.count_nonzero((offsets < -positive) | (offsets > -negative)))
        out.append(f"| {corner} | {figures['follower_gain']:.4f} | {figures['preamp_gain']:.3f} | "
                   f"{figures['decision_gain']:.3f} | {abs(figures['gm_ratio']):.4f} | {item['sigma'] * 1e3:.2f} | {figures['vos_v'] * 1e3:.2f} | "
                   f"{offsets.std() * 1e3:.2f} | {np.abs(offsets).max() * 1e3:.2f} | "
                   f"{negative * 1e3:.2f} to {positive * 1e3:.2f} | {beyond} |")
    out += [
        "",
        f"Distribution of the draws at {reference}:",
        "",
        histogram_table(prepared[reference]["offsets"], np.arange(-16, 16.001, 2.0), "mV", 1e3),
    ]
    return "\n".join(out) + "\n"


def dnl_report(arguments):
    _, weights = draws(arguments.draws, DRAW_SEED, 0.0, 0.0)
    values = dnl(weights)
    worst_each = worst(values)
    carry = values[:, 63]
    edges = np.round(np.arange(-0.5, 0.5001, 0.05), 3)
    worst_edges = np.round(np.arange(-0.6, 0.6001, 0.1), 3)
    position = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    monotonic_failures = int(np.count_nonzero((values <= -1).any(axis=1)))
    out = [
        "# DNL of the trim DAC",
        "",
        generated_line(arguments),
        "",
        f"Each bit of 2^k units is one stack of fingers, so its weight is drawn with a relative sigma of {UNIT_SIGMA * 100:g} % (the unit sigma from 50 mismatch samples of the whole DAC) over the root of 2^k. The DNL is taken at every magnitude transition m to m + 1 (127 of them, the same for both signs), against the end-point LSB of the draw. The draws are the weights of the calibration sweep, {arguments.draws} of them from numpy default_rng with seed {DRAW_SEED}, and need no corner.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| DNL sigma over every transition | {values.std():.3f} LSB |",
        f"| DNL sigma at the 63 to 64 carry | {carry.std():.3f} LSB |",
        f"| 3 sigma at the 63 to 64 carry | {3 * carry.std():.3f} LSB |",
        f"| worst DNL of all draws | {values[position]:+.3f} LSB (draw {position[0]}, transition {position[1]} to {position[1] + 1}) |",
        f"| draws with a worst DNL beyond 0.3 LSB | {int(np.count_nonzero(np.abs(worst_each) > 0.3))} |",
        f"| draws with a step below zero (non-monotonic) | {monotonic_failures} |",
        "",
        ("No draw is non-monotonic." if not monotonic_failures else
         f"{monotonic_failures} draws are non-monotonic, and the search can end a step off on them."),
        "",
        "Every transition of every draw:",
        "",
        histogram_table(values.ravel(), edges, "LSB"),
        "",
        "The worst transition of each draw, with its sign:",
        "",
        histogram_table(worst_each, worst_edges, "LSB"),
    ]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["calibration", "offset", "dnl"])
    parser.add_argument("--case", help="one parameter file in place of the model bench's corners")
    parser.add_argument("--model-run", help="the signoff sim folder of the model bench, whose drawn core "
                                            "and corners the offset derivation runs on")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/sweeps")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    arguments.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if arguments.sweep == "dnl":
            text = dnl_report(arguments)
        else:
            if not arguments.model_run:
                parser.error("give --model-run")
            # each sweep in its own folder, so that make -j can run them side by side
            work = Path(arguments.work) / arguments.sweep
            prepared, runs = prepare(corner_params(arguments), arguments.draws, work, arguments.model_run,
                                     arguments.jobs)
            calibrating = arguments.sweep == "calibration"
            run_testbench(prepared, work, arguments.jobs, with_draws=calibrating)
            if calibrating:
                text = calibration_report(arguments, prepared)
            else:
                text = offset_report(arguments, prepared, runs)
    except (MeasureError, rtl.RtlError, OSError, subprocess.SubprocessError) as error:
        print(f"sweep {arguments.sweep}: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
