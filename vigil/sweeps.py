"""Mismatch sweeps of vigil_cal around the real-number model: draws, runs and summaries."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from vigil import rtl
from vigil.measure import MeasureError

ROOT = rtl.ROOT
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MISMATCH = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
CASE = ROOT / "tests/cases/logic/typical_params.txt"

DRAW_SEED = 2024
NOISE_SEED = 700000
UNIT_SIGMA = 0.0085     # DAC unit current, 50 mismatch samples of the whole DAC
HALF_UNIT = 0.485       # the DAC's half unit in LSB at tt
TRANSISTOR_SIGMA = 5.02e-3
TRANSISTOR_SAMPLES = 8
RESIDUAL_LIMIT = 0.5e-3
CYCLE_LIMIT = 160
CORNERS = ["tt", "slow", "fast"]


# model parameters and trim transfer

def read_params(path):
    """A parameter file as a dict, comments dropped, every value a float."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        plain = rtl.plain_params(text)
    except rtl.RtlError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {name: float(value) for name, value in (line.split() for line in plain.splitlines())}


def trim_voltage(params, sign, units):
    """Input-referred trim of the model for a code worth `units` DAC units."""
    dac = (1.0 if sign else -1.0) * params["lsb_v"] * units
    vc = params["vc_v"]
    return -(params["gm_ratio"] / params["follower_gain"]) * vc * math.tanh(dac / vc)


def code_units(weights, magnitude):
    return sum(weight for bit, weight in enumerate(weights) if (magnitude >> bit) & 1)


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

    params gives follower_gain, preamp_gain and gm_ratio (the model's own
    figures), load_sigma is the relative sigma of one preamp load resistor and
    load_drop_v the drop across it.
    """
    value = {key: figure for key, (figure, _) in operating.items()}
    follower = params["follower_gain"]
    front_end = follower * params["preamp_gain"]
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
        ("latch input pair", "vigil_latch", "M6", "M7", 1.0 / front_end, value["latch_overdrive_half_v"] / front_end),
        ("latch NMOS cross pair", "vigil_latch", "M8", "M9", latch / front_end, latch * value["latch_overdrive_half_v"] / front_end),
        ("latch PMOS cross pair", "vigil_latch", "M10", "M11", latch / front_end, latch * value["latch_overdrive_half_v"] / front_end),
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


# results of the Icarus sweep

def read_results(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 9:
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected 9")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if table.shape[0] != count or not np.array_equal(table[:, 0], np.arange(count)):
        raise MeasureError(f"{path}: {table.shape[0]} draws, expected {count} in order")
    names = ["draw", "sign_clean", "mag_clean", "cycles_clean", "sign_noisy", "mag_noisy",
             "cycles_noisy", "trip_clean", "trip_noisy"]
    return {name: table[:, index] for index, name in enumerate(names)}


def signed(sign, magnitude):
    return np.where(np.asarray(sign) > 0, 1, -1) * np.asarray(magnitude)


def half_unit_residual(params, offsets, weights, sign, magnitude, half=HALF_UNIT):
    """Trip point once CAL falls and the half unit joins the code's side."""
    return np.array([offset + trim_voltage(params, s, code_units(row, int(m)) + half)
                     for offset, row, s, m in zip(offsets, weights, sign, magnitude)])


def calibration_figures(params, offsets, weights, results):
    """Summary of one corner's sweep; also checks the model's trip against this module's."""
    check = np.array([offset + trim_voltage(params, s, code_units(row, int(m)))
                      for offset, row, s, m in zip(offsets, weights, results["sign_noisy"], results["mag_noisy"])])
    if not np.allclose(check, results["trip_noisy"], rtol=1e-6, atol=1e-9):
        raise MeasureError("the model's trip points differ from the transfer in vigil.sweeps")
    residual = results["trip_noisy"]
    centred = half_unit_residual(params, offsets, weights, results["sign_noisy"], results["mag_noisy"])
    off = signed(results["sign_noisy"], results["mag_noisy"]) - signed(results["sign_clean"], results["mag_clean"])
    cycles = np.concatenate([results["cycles_clean"], results["cycles_noisy"]])
    return {
        "draws": residual.size,
        "residual": residual,
        "centred": centred,
        "clean": results["trip_clean"],
        "over_limit": int(np.count_nonzero(np.abs(residual) > RESIDUAL_LIMIT)),
        "over_limit_centred": int(np.count_nonzero(np.abs(centred) > RESIDUAL_LIMIT)),
        "code_off": off,
        "cycles_min": int(cycles.min()),
        "cycles_max": int(cycles.max()),
        "unfinished": int(np.count_nonzero((cycles < 0) | (cycles > CYCLE_LIMIT))),
        "full_scale": int(np.count_nonzero(results["mag_clean"] == 127)),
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


def command_line(arguments):
    words = f"make sweep-{arguments.sweep}"
    if arguments.case:
        words += " SWEEP_SOURCE=case"
    if arguments.draws != 10000:
        words += f" SWEEP_DRAWS={arguments.draws}"
    return words


# runs

def find_params(run, corner):
    """The parameter file that the model bench left for one corner under a signoff sim folder."""
    found = sorted(Path(run).glob(f"spec/model/{corner}/**/model_params*.txt"))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} model_params files for corner {corner}, expected one")
    return found[0]


def corner_params(arguments):
    if arguments.case:
        return {"case": Path(arguments.case)}
    return {corner: find_params(arguments.model_run, corner) for corner in CORNERS}


def derived_sigma(params, work):
    """Offset sigma from the budget, with the preamp loads' mismatch run on the kit."""
    kit = kit_mismatch()
    load_sigma, load_drop = rppd_mismatch(work)
    rows = budget_rows(kit, params, load_sigma, load_drop)
    return budget_total(rows), rows, kit, load_sigma, load_drop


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


def run_calibration(params_files, count, work):
    """Build the sweep testbench once and run every corner, two at a time."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = rtl.build([ROOT / "tb/vigil_cal_sweep_tb.sv", ROOT / "rtl/vigil_cal.sv", ROOT / "rtl/vigil_comp_model.sv"],
                        "vigil_cal_sweep_tb", work / "vigil_cal_sweep_tb.vvp", work)
    prepared = {}
    for corner, path in params_files.items():
        params = read_params(path)
        sigma, *_ = derived_sigma(params, work)
        offsets, weights = draws(count, DRAW_SEED, sigma, params["vos_v"])
        plain = work / f"{corner}_params.txt"
        plain.write_text(rtl.plain_params(Path(path).read_text()))
        write_draws(work / f"{corner}_draws.txt", offsets, weights)
        prepared[corner] = (params, sigma, offsets, weights)
    pending = list(prepared)
    running = []
    while pending or running:
        while pending and len(running) < 2:
            corner = pending.pop(0)
            arguments = [f"+sweep_params={work / (corner + '_params.txt')}", f"+sweep_draws={work / (corner + '_draws.txt')}",
                         f"+sweep_out={work / (corner + '_results.txt')}", f"+sweep_seed={NOISE_SEED}"]
            log = open(work / f"{corner}_sweep.log", "w")
            running.append((corner, subprocess.Popen(["vvp", "-n", str(program)] + arguments, cwd=work,
                                                     stdout=log, stderr=subprocess.STDOUT), log))
        corner, process, log = running.pop(0)
        process.wait()
        log.close()
        text = (work / f"{corner}_sweep.log").read_text()
        if process.returncode != 0 or "sweep done" not in text or rtl.RUNTIME_PROBLEM.search(text):
            raise MeasureError(f"sweep of {corner} failed; see {work / (corner + '_sweep.log')}")
    return {corner: (params, sigma, offsets, weights, read_results(work / f"{corner}_results.txt", count))
            for corner, (params, sigma, offsets, weights) in prepared.items()}


def source_words(arguments):
    if arguments.case:
        return ("the testbench's typical figures (tests/cases/logic/typical_params.txt), which are "
                "not a corner's measurement; the model bench's parameter files were not yet available")
    return f"the model bench's parameter files from `signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 --out {arguments.model_run}`"


def calibration_report(arguments, runs):
    out = [
        "# Calibration sweep on the model",
        "",
        f"Each draw gives the comparator an offset and the DAC its seven bit weights, and vigil_cal calibrates the model twice in one Icarus run: once without noise and once with the corner's noise (`noise_v`). The parameters come from {source_words(arguments)}. The residual is the model's noise-free trip point at the code that the noisy search ended on. The model has no half unit, so the centred residual adds the DAC's half unit ({HALF_UNIT} LSB, the tt figure in the results of Trim DAC) to that code, as the DAC does when CAL falls.",
        "",
        f"Made by `{command_line(arguments)}` (testbench tb/vigil_cal_sweep_tb.sv, summary vigil/sweeps.py) with draw seed {DRAW_SEED} (numpy default_rng) and noise seeds {NOISE_SEED} plus the draw's index. Offsets are drawn about the corner's `vos_v` with the sigma derived as in the offset sweep from that corner's gains, and each bit of 2^k units with a relative sigma of {UNIT_SIGMA * 100:g} % over the root of 2^k.",
        "",
        "| Corner | Draws | Noise (mV) | Residual sigma (mV) | Worst residual (mV) | Above 0.5 mV | Centred sigma (mV) | Centred above 0.5 mV | Codes off by noise | Cycles to done | Unfinished or over 160 |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    details = []
    for corner, (params, sigma, offsets, weights, results) in runs.items():
        figures = calibration_figures(params, offsets, weights, results)
        off = figures["code_off"]
        cycles = (f"{figures['cycles_min']}" if figures["cycles_min"] == figures["cycles_max"]
                  else f"{figures['cycles_min']} to {figures['cycles_max']}")
        out.append(f"| {corner} | {figures['draws']} | {params['noise_v'] * 1e3:.3f} | "
                   f"{figures['residual'].std() * 1e3:.3f} | {np.abs(figures['residual']).max() * 1e3:.3f} | "
                   f"{figures['over_limit']} | {figures['centred'].std() * 1e3:.3f} | {figures['over_limit_centred']} | "
                   f"{np.count_nonzero(off)} | {cycles} | {figures['unfinished']} |")
        values, counts = np.unique(off, return_counts=True)
        spread = ", ".join(f"{int(v):+d}: {c}" for v, c in zip(values, counts) if v != 0) or "none"
        edges = np.round(np.arange(-0.5, 0.5001, 0.05), 3)
        details += [
            "",
            f"## {corner}",
            "",
            f"Offset sigma of the draws {sigma * 1e3:.2f} mV about {params['vos_v'] * 1e3:.2f} mV. {figures['full_scale']} draws ended at full scale without noise. Noisy code minus noise-free code, in signed steps, with the number of draws: {spread}.",
            "",
            "Residual at the noisy end code, without and with the half unit:",
            "",
            histogram_table(figures["residual"], edges, "mV", 1e3),
            "",
            histogram_table(figures["centred"], edges, "mV", 1e3),
        ]
    return "\n".join(out + details) + "\n"


def offset_report(arguments, params_files, work):
    first = next(iter(params_files))
    params = read_params(params_files[first])
    sigma, rows, kit, load_sigma, load_drop = derived_sigma(params, work)
    low, high = sigma_interval(TRANSISTOR_SIGMA, TRANSISTOR_SAMPLES)
    out = [
        "# Untrimmed offset of the model",
        "",
        f"The model's offset sigma is derived from device mismatch, not set to the transistors' figure. Each matched pair contributes the kit's threshold mismatch (`delvto`) over the root of its gate area, and its current-factor mismatch (`factuo` over the root of the area, with the per-device width and length errors `dw` and `dl`), weighted by what one volt or one part of current at that pair is worth at the comparator input. The kit's coefficients are read from {KIT_MISMATCH.name}: nmos {kit['nmos']['delvto'] * 1e3:g} mV um and {kit['nmos']['factuo'] * 100:g} % um, pmos {kit['pmos']['delvto'] * 1e3:g} mV um and {kit['pmos']['factuo'] * 100:g} % um, dw {kit['nmos']['dw'] * 1e9:g} nm and dl {kit['nmos']['dl'] * 1e9:g} nm a device. Device sizes come from the schematics. The gains are the model's own parameters from {source_words(arguments)} (follower {params['follower_gain']:g}, preamp {params['preamp_gain']:g}, auxiliary to main gm {abs(params['gm_ratio']):g}).",
        "",
        f"The preamp loads were run on the kit: {RPPD_COUNT} rppd resistors of 1 by 26 um at 40 uA with res_typ_mismatch and ngspice seed {RPPD_SEED} gave {load_sigma * 100:.2f} % a resistor at a mean drop of {load_drop:.3f} V (deck written and run by the sweep under build/sweeps/rppd).",
        "",
        "| Pair | Devices | Threshold part (mV) | Current-factor part (mV) |",
        "|---|---|---|---|",
    ]
    for label, devices, threshold, factor in rows:
        out.append(f"| {label} | {devices} | {threshold * 1e3:.3f} | {factor * 1e3:.3f} |")
    out += [
        f"| total | root sum of squares | {sigma * 1e3:.2f} | |",
        "",
        "The operating figures behind the weights, with their sources:",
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
        f"The offset bench gave a sigma of {TRANSISTOR_SIGMA * 1e3:.2f} mV over {TRANSISTOR_SAMPLES} mismatch samples at tt (the Results table of the VIGIL-COMP overview). With so few samples its 95 % interval is {low * 1e3:.1f} to {high * 1e3:.1f} mV. The derived sigma is {sigma * 1e3:.2f} mV, {sigma / TRANSISTOR_SIGMA:.2f} times the transistors' figure. "
        + ("It lies inside that interval." if low <= sigma <= high else
           "It lies outside that interval, so the budget misses part of the offset or weights a part too lightly. The comparison is open: the latch weights are reasoned, not simulated, and a mismatch run of the latch alone would settle them."),
    ]
    offsets, _ = draws(arguments.draws, DRAW_SEED, sigma, params["vos_v"])
    reach = abs(trim_voltage(params, True, 127))
    out += [
        "",
        "## Distribution",
        "",
        f"{arguments.draws} draws (seed {DRAW_SEED}, numpy default_rng) about the `vos_v` of {first} ({params['vos_v'] * 1e3:.2f} mV) have a sigma of {offsets.std() * 1e3:.2f} mV and a largest magnitude of {np.abs(offsets).max() * 1e3:.2f} mV. {int(np.count_nonzero(np.abs(offsets) > reach))} lie beyond the trim range of {reach * 1e3:.1f} mV. Made by `{command_line(arguments)}`.",
        "",
        histogram_table(offsets, np.arange(-16, 16.001, 2.0), "mV", 1e3),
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
    out = [
        "# DNL of the trim DAC",
        "",
        f"Each bit of 2^k units is one stack of fingers, so its weight is drawn with a relative sigma of {UNIT_SIGMA * 100:g} % (the unit sigma from 50 mismatch samples of the whole DAC) over the root of 2^k. The DNL is taken at every magnitude transition m to m + 1 (127 of them, the same for both signs), against the end-point LSB of the draw.",
        "",
        f"Made by `{command_line(arguments)}` with {arguments.draws} draws, seed {DRAW_SEED} (numpy default_rng), the same draws as the calibration sweep.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| DNL sigma over every transition | {values.std():.3f} LSB |",
        f"| DNL sigma at the 63 to 64 carry | {carry.std():.3f} LSB |",
        f"| 3 sigma at the 63 to 64 carry | {3 * carry.std():.3f} LSB |",
        f"| worst DNL of all draws | {values[position]:+.3f} LSB (draw {position[0]}, transition {position[1]} to {position[1] + 1}) |",
        f"| draws with a worst DNL beyond 0.3 LSB | {int(np.count_nonzero(np.abs(worst_each) > 0.3))} |",
        f"| draws with a step below zero (non-monotonic) | {int(np.count_nonzero((values <= -1).any(axis=1)))} |",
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
    parser.add_argument("--work", default="build/sweeps")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.sweep == "dnl":
            text = dnl_report(arguments)
        else:
            if not arguments.case and not arguments.model_run:
                parser.error("give --case or --model-run")
            params_files = corner_params(arguments)
            if arguments.sweep == "offset":
                text = offset_report(arguments, params_files, arguments.work)
            else:
                text = calibration_report(arguments, run_calibration(params_files, arguments.draws, arguments.work))
    except (MeasureError, rtl.RtlError, OSError, subprocess.SubprocessError) as error:
        print(f"sweep {arguments.sweep}: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
