"""Mismatch sweeps of vigil_cal around the real-number model: draws, runs and summaries."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from vigil import agreement, rtl
from vigil.measure import MeasureError

ROOT = rtl.ROOT
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MISMATCH = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
CASE = ROOT / "tests/cases/logic/typical_params.txt"
MODEL = ROOT / "rtl/vigil_comp_model.sv"
TESTBENCH = ROOT / "tb/vigil_cal_sweep_tb.sv"
PARAMS_NAME = "vigil_comp_model.params"
MODEL_BENCH = "signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 --out {run}"

DRAW_SEED = 2024
NOISE_SEED = 700000
UNIT_SIGMA = 0.0085     # DAC unit current, 50 mismatch samples of the whole DAC
TRANSISTOR_SIGMA = 1.48e-3
TRANSISTOR_SOURCE = "the schematic core with the equalizer that closes on the decision, in the note on mismatch samples across benches"
TRANSISTOR_SAMPLES = 8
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
            return {"kind": match.group(1), "w": width, "l": length, "m": int(fields.get("m", 1))}
    raise MeasureError(f"{path}: no device {name}")


def pair_sigmas(kit, kind, width, length, multiplier=1):
    """Sigma of the threshold difference (V) and of the relative current-factor
    difference of two equal devices, W and L in um."""
    coefficients = kit[kind]
    area = width * length * multiplier
    threshold = math.sqrt(2) * coefficients["delvto"] / math.sqrt(area)
    factor = math.sqrt(2) * math.sqrt((coefficients["factuo"] / math.sqrt(area)) ** 2
                                      + (coefficients["dw"] * 1e6 / width) ** 2
                                      + (coefficients["dl"] * 1e6 / length) ** 2)
    return threshold, factor


# Operating figures at tt for the weights of the budget, each with its source.
OPERATING = {
    "gm_id_follower": (14.7, "Follower operating point at the corners, tt, 90 uA"),
    "gm_id_source": (12.0, "reasoned: W/L 45/0.5 at 90 uA, drawn wide for a low saturation voltage; no operating point recorded"),
    "gm_id_main": (15.0, "preamp schematic, 100 uA a side at gm/Id 15"),
    "gm_id_bleed": (8.0, "reasoned: strong inversion, Vdsat 0.22 V at fast in the preamp schematic, so 2/0.25 V at tt"),
    "bleed_over_main_current": (1.1, "preamp schematic, 110 uA of bleed against 100 uA of main pair a side"),
    "latch_overdrive_half_v": (0.125, "reasoned: the latch pair starts near 0.5 V of overdrive and integrates down; half of a mean 0.25 V"),
    "latch_pair_weight": (0.35, "reasoned: cross-coupled pairs referred to the latch input, taken as 0.35 within a likely 0.2 to 0.5"),
}


def budget_rows(kit, params, load_sigma, load_drop_v, operating=OPERATING):
    """Input-referred sigma of each matched pair (V), as (label, devices, threshold part, factor part).

    params gives follower_gain, preamp_gain, decision_gain and gm_ratio (the
    model's own figures), load_sigma is the relative sigma of one preamp load
    resistor and load_drop_v the drop across it. The latch pairs are referred
    through the gain that the front end has reached when the latch fires, the
    others through the settled gain.
    """
    value = {key: figure for key, (figure, _) in operating.items()}
    follower = params["follower_gain"]
    front_end = follower * params["preamp_gain"]
    decision = params["decision_gain"]
    auxiliary = abs(params["gm_ratio"])
    latch = value["latch_pair_weight"]
    entries = [
        ("followers", "vigil_shift", "M7", "M8", 1.0, 1.0 / value["gm_id_follower"]),
        ("follower current sources", "vigil_shift", "M9", "M10",
         value["gm_id_source"] / value["gm_id_follower"], 1.0 / value["gm_id_follower"]),
        ("main pair", "vigil_preamp", "M1", "M2", 1.0 / follower, 1.0 / (value["gm_id_main"] * follower)),
        ("auxiliary pair", "vigil_preamp", "M3", "M4", auxiliary / follower,
         auxiliary / (value["gm_id_main"] * follower)),
        ("bleed sources", "vigil_preamp", "M11", "M12",
         value["gm_id_bleed"] * value["bleed_over_main_current"] / (value["gm_id_main"] * follower),
         value["bleed_over_main_current"] / (value["gm_id_main"] * follower)),
        ("latch input pair", "vigil_latch", "M6", "M7", 1.0 / decision, value["latch_overdrive_half_v"] / decision),
        ("latch NMOS cross pair", "vigil_latch", "M8", "M9", latch / decision, latch * value["latch_overdrive_half_v"] / decision),
        ("latch PMOS cross pair", "vigil_latch", "M10", "M11", latch / decision, latch * value["latch_overdrive_half_v"] / decision),
    ]
    rows = []
    for label, cell, first, second, threshold_weight, factor_weight in entries:
        a, b = device(cell, first), device(cell, second)
        if (a["kind"], a["w"], a["l"], a["m"]) != (b["kind"], b["w"], b["l"], b["m"]):
            raise MeasureError(f"{cell} {first} and {second} are not a matched pair")
        threshold, factor = pair_sigmas(kit, a["kind"], a["w"], a["l"], a["m"])
        size = f"{a['kind']} {a['w']:g}/{a['l']:g}"
        rows.append((label, f"{cell} {first}/{second}, {size}", threshold * threshold_weight, factor * factor_weight))
    load = math.sqrt(2) * load_sigma * load_drop_v / front_end
    rows.append(("preamp loads", "vigil_preamp R1/R2, rppd 1/26", 0.0, load))
    return rows


def budget_total(rows):
    return math.sqrt(sum(threshold ** 2 + factor ** 2 for _, _, threshold, factor in rows))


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
    return (f"the model bench, `{MODEL_BENCH.format(run=arguments.model_run)}`, which wrote each corner's "
            f"{PARAMS_NAME}")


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


def rppd_mismatch(work):
    """Relative sigma and mean drop of the preamp load (rppd 1/26 um at 40 uA) over RPPD_COUNT kit resistors."""
    folder = Path(work) / "rppd"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"VIGIL-COMP preamp load mismatch, {RPPD_COUNT} rppd 1u x 26u at 40 uA",
             f".options seed={RPPD_SEED}", ".lib cornerRES.lib res_typ_mismatch"]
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


def prepare(params_files, count, work):
    """Each corner's parameters, derived offset sigma, budget rows and draws."""
    kit = kit_mismatch()
    load_sigma, load_drop = rppd_mismatch(work)
    prepared = {}
    for corner, path in params_files.items():
        params = read_params(path)
        rows = budget_rows(kit, params, load_sigma, load_drop)
        sigma = budget_total(rows)
        offsets, weights = draws(count, DRAW_SEED, sigma, params["vos_v"])
        prepared[corner] = {"path": Path(path), "params": params, "rows": rows, "sigma": sigma,
                            "offsets": offsets, "weights": weights}
    return prepared, kit, load_sigma, load_drop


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


def offset_report(arguments, prepared, kit, load_sigma, load_drop):
    reference = "tt" if "tt" in prepared else next(iter(prepared))
    entry = prepared[reference]
    params, rows, sigma = entry["params"], entry["rows"], entry["sigma"]
    low, high = sigma_interval(TRANSISTOR_SIGMA, TRANSISTOR_SAMPLES)
    out = [
        "# Untrimmed offset of the model",
        "",
        generated_line(arguments),
        "",
        f"The model's offset sigma is derived from device mismatch, not set to the transistors' figure. Each matched pair contributes the kit's threshold mismatch (`delvto`) over the root of its gate area, and its current-factor mismatch (`factuo` over the root of the area, with the per-device width and length errors `dw` and `dl`), weighted by what one volt or one part of current at that pair is worth at the comparator input. The kit's coefficients are read from {KIT_MISMATCH.name}: nmos {kit['nmos']['delvto'] * 1e3:g} mV um and {kit['nmos']['factuo'] * 100:g} % um, pmos {kit['pmos']['delvto'] * 1e3:g} mV um and {kit['pmos']['factuo'] * 100:g} % um, dw {kit['nmos']['dw'] * 1e9:g} nm and dl {kit['nmos']['dl'] * 1e9:g} nm a device. Device sizes come from the schematics. The follower and preamp gains, the front end's gain when the latch fires (`decision_gain`, which refers the three latch pairs to the input) and the auxiliary to main gm ratio are the model's own parameters at each corner, from {source_words(arguments)}.",
        "",
        f"The preamp loads were run on the kit: {RPPD_COUNT} rppd resistors of 1 by 26 um at 40 uA with res_typ_mismatch and ngspice seed {RPPD_SEED} gave {load_sigma * 100:.2f} % a resistor at a mean drop of {load_drop:.3f} V (deck written and run by the sweep under {Path(arguments.work) / 'offset' / 'rppd'}). The same figure serves every corner.",
        "",
        f"## Budget at {reference}",
        "",
        f"With a follower gain of {params['follower_gain']:g}, a preamp gain of {params['preamp_gain']:g}, a gain at the decision of {params['decision_gain']:g} and a gm ratio of {abs(params['gm_ratio']):g}:",
        "",
        "| Pair | Devices | Threshold part (mV) | Current-factor part (mV) |",
        "|---|---|---|---|",
    ]
    for label, devices, threshold, factor in rows:
        out.append(f"| {label} | {devices} | {threshold * 1e3:.3f} | {factor * 1e3:.3f} |")
    out += [
        f"| total | root sum of squares | {sigma * 1e3:.2f} | |",
        "",
        "The operating figures behind the weights are taken at tt and used at every corner:",
        "",
        "| Figure | Value | Source |",
        "|---|---|---|",
    ]
    for key, (value, source) in OPERATING.items():
        out.append(f"| {key} | {value:g} | {source} |")
    out += [
        "",
        "Parts left out: cascodes (their offset is divided by their own gain), tail and bias mirrors (common to both sides), the switches (no DC current), the DAC at code 0 (no current in its loads), the latch's precharge and SR stage, and any systematic layout offset, which the model takes from `vos_v`. The width and length errors are drawn once a device, as the schematics have them. Where the drawn core splits a device into several instances, those errors average out and its current-factor part is smaller.",
        "",
        "## Against the transistors",
        "",
        f"The offset bench gave a sigma of {TRANSISTOR_SIGMA * 1e3:.2f} mV over {TRANSISTOR_SAMPLES} mismatch samples at tt ({TRANSISTOR_SOURCE}). With so few samples its 95 % interval is {low * 1e3:.1f} to {high * 1e3:.1f} mV. The derived sigma at {reference} is {sigma * 1e3:.2f} mV, {sigma / TRANSISTOR_SIGMA:.2f} times the transistors' figure. "
        + ("It lies inside that interval. " if low <= sigma <= high else
           "It lies outside that interval, so the budget misses part of the offset or weights a part wrongly. ")
        + ("It is within 20 % of the transistors' figure." if abs(sigma / TRANSISTOR_SIGMA - 1) <= 0.2 else
           "It is more than 20 % from the transistors' figure, so this comparison fails and stays open. The latch weights are reasoned, not simulated, and a mismatch run of the latch alone would settle them."),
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
        histogram_table(entry["offsets"], np.arange(-16, 16.001, 2.0), "mV", 1e3),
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
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--case", help="one parameter file in place of the model bench's corners")
    source.add_argument("--model-run", help="the signoff sim folder of the model bench")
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
            if not arguments.case and not arguments.model_run:
                parser.error("give --case or --model-run")
            # each sweep in its own folder, so that make -j can run them side by side
            work = Path(arguments.work) / arguments.sweep
            prepared, kit, load_sigma, load_drop = prepare(corner_params(arguments), arguments.draws, work)
            calibrating = arguments.sweep == "calibration"
            run_testbench(prepared, work, arguments.jobs, with_draws=calibrating)
            if calibrating:
                text = calibration_report(arguments, prepared)
            else:
                text = offset_report(arguments, prepared, kit, load_sigma, load_drop)
    except (MeasureError, rtl.RtlError, OSError, subprocess.SubprocessError) as error:
        print(f"sweep {arguments.sweep}: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
