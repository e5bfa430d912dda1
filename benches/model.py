"""Model bench: the real-number model's parameters from each block alone, and its trim step against the front end."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from vigil import agreement, bench, measure  # noqa: E402

MODEL = ROOT / "rtl" / "vigil_comp_model.sv"
TESTBENCH = ROOT / "tb" / "vigil_comp_model_step_tb.sv"
PARAMS = "vigil_comp_model.params"

VCM = 0.3
SMALL = 1e-3
STEP_CODES = [5, 10, 20, 40, -5, -10, -20, -40]
DAC_CODES = [0, 127, -127] + [sign * unit for unit in agreement.UNITS for sign in (1, -1)]
OVERDRIVES = [0.6e-3, 1e-3, 3e-3, 15e-3]
# The fit leaves 0.6 mV out, so that the delay there checks the model.
CHECK_OVERDRIVE = 0.6e-3
PERIOD = 5e-9
WARM_CYCLES = 2
GROUP_CYCLES = 4
SEARCH_SPAN = 40e-3
SEARCH_STEPS = 11


def supplies(vdd):
    return "\n".join([
        f"vdda vdda 0 {vdd}",
        "iref vdda iref 10u",
        "xbias iref ib_shift ib_pre ib_aux ib_dac vdda 0 vigil_bias",
    ])


# shift cell alone

def shift_deck(vdd):
    points = []
    for vin in (-SMALL, SMALL):
        points += [f"alter vsrcp dc={VCM + vin / 2:.9g}", f"alter vsrcn dc={VCM - vin / 2:.9g}", "op",
                   "let difference = v(shp) - v(shn)", "let common = (v(shp) + v(shn)) / 2",
                   f"echo shift {vin:.9g} $&difference $&common", "destroy all"]
    body = "\n".join(points)
    return f"""VIGIL-COMP model: shift cell alone, CAL low
{bench.includes(top=False)}

xshift inp inn vcm cal shp shn ib_shift vdda 0 vigil_shift
{supplies(vdd)}
vcm vcm 0 {VCM}
vcal cal 0 0
vsrcp srcp 0 {VCM}
vsrcn srcn 0 {VCM}
rsrcp srcp inp 2k
rsrcn srcn inn 2k

.control
{body}
.endc
.end
"""


def shift_cell(vdd, folder):
    output = bench.run(folder, "model_shift", shift_deck(vdd))
    rows = agreement.echo_rows(output, "shift", 3)
    if len(rows) != 2:
        raise measure.MeasureError(f"shift cell: {len(rows)} operating points, expected 2")
    (low, difference_low, common_low), (high, difference_high, common_high) = rows
    return (difference_high - difference_low) / (high - low), (common_low + common_high) / 2


# DAC alone

def dac_deck(vdd, vddd, shift_common):
    points = []
    for code in DAC_CODES:
        points += [bench.code_alters(code, vddd), "op", "let difference = v(dacp) - v(dacn)",
                   "let common = (v(dacp) + v(dacn)) / 2", f"echo dac {code} $&difference $&common", "destroy all"]

    # half unit: CAL low at +0 and -0
    points += [bench.code_alters(0, vddd), "alter vcal dc=0"]
    for sign in (1, -1):
        points += [f"alter vtrim_s dc={vddd if sign > 0 else 0}", "op",
                   "let difference = v(dacp) - v(dacn)", f"echo half {sign} $&difference", "destroy all"]
    body = "\n".join(points)
    return f"""VIGIL-COMP model: DAC alone in its search state, loaded by the core
{bench.includes(top=False)}

xdac trim_s {" ".join(bench.CODE_BITS)} cal dacp dacn ib_dac vdda 0 vigil_dac
{supplies(vdd)}
vcal cal 0 {vddd}
{bench.code_lines(0, vddd)}

* the macro's load: the core's auxiliary gates and the wires to them
xcore shp shn dacp dacn clk outp outn ib_pre ib_aux vdda 0 vigil_core
xwdacp dacp 0 cparasitic C=20f
xwdacn dacn 0 cparasitic C=20f
vshp shp 0 {shift_common}
vshn shn 0 {shift_common}
vclk clk 0 0

.control
{body}
.endc
.end
"""


def dac_alone(vdd, vddd, shift_common, folder):
    output = bench.run(folder, "model_dac", dac_deck(vdd, vddd, shift_common))
    rows = agreement.echo_rows(output, "dac", 3)
    codes = [int(code) for code in rows[:, 0]]
    if sorted(codes) != sorted(DAC_CODES):
        raise measure.MeasureError(f"DAC: codes {codes} read, expected {DAC_CODES}")
    differential = {int(code): difference for code, difference, _ in rows}
    lsb, weights, full_scale = agreement.dac_parameters(differential)
    half = agreement.keyed(output, "half", [1, -1])
    return lsb, weights, agreement.half_unit(half[1], half[-1], lsb), full_scale, rows[codes.index(0)][2]


# preamp alone

def preamp_core(vdd, shift_common, dac_common):
    # DC operating points only, with the clock still: the sources hold the
    # gates at the levels that the shift cell and the DAC gave alone.
    return f"""xcore shp shn dacp dacn clk outp outn ib_pre ib_aux vdda 0 vigil_core
{supplies(vdd)}
vclk clk 0 0
vdacp dacp 0 {dac_common}
vdacn dacn 0 {dac_common}"""


def preamp_open_deck(vdd, shift_common, dac_common):
    points = []
    for kind, source, common in (("main", "vsh", shift_common), ("aux", "vdac", dac_common)):
        for value in (-SMALL, SMALL):
            points += [f"alter {source}p dc={common + value / 2:.9g}", f"alter {source}n dc={common - value / 2:.9g}",
                       "op", "let difference = v(xcore.prep) - v(xcore.pren)",
                       f"echo {kind} {value:.9g} $&difference", "destroy all"]
        points += [f"alter {source}p dc={common}", f"alter {source}n dc={common}"]
    body = "\n".join(points)
    return f"""VIGIL-COMP model: preamp alone, open loop, clock low
{bench.includes(top=False)}

{preamp_core(vdd, shift_common, dac_common)}
vshp shp 0 {shift_common}
vshn shn 0 {shift_common}

.control
{body}
.endc
.end
"""


def preamp_null_deck(vdd, shift_common, dac_common, inputs):
    points = []
    for index, value in enumerate(inputs):
        points += [f"alter vdacp dc={dac_common + value / 2:.9g}", f"alter vdacn dc={dac_common - value / 2:.9g}",
                   "op", f"echo null {index} $&v(srcd)", "destroy all"]
    body = "\n".join(points)
    return f"""VIGIL-COMP model: preamp alone, main inputs nulling its output, clock low
{bench.includes(top=False)}

{preamp_core(vdd, shift_common, dac_common)}

* bench servo on the main inputs, as in the trim bench
eservo srcd 0 xcore.prep xcore.pren -1e3
bshp shp 0 v={shift_common}+v(srcd)/2
bshn shn 0 v={shift_common}-v(srcd)/2
.option noopiter

.control
optran 0 1 1 0 1u 0
{body}
.endc
.end
"""


def preamp_alone(vdd, shift_common, dac_common, full_scale, folder):
    output = bench.run(folder, "model_preamp_open", preamp_open_deck(vdd, shift_common, dac_common))
    gains = {}
    for kind in ("main", "aux"):
        rows = agreement.echo_rows(output, kind, 2)
        if len(rows) != 2:
            raise measure.MeasureError(f"preamp: {len(rows)} {kind} points, expected 2")
        (low, difference_low), (high, difference_high) = rows
        gains[kind] = (difference_high - difference_low) / (high - low)

    # The trip point sits where the preamp output is balanced, so gm_ratio and
    # the compression come from the main input that nulls each auxiliary input.
    large = abs(full_scale)
    inputs = [-SMALL, SMALL, -large / 2, large / 2, -large, large]
    output = bench.run(folder, "model_preamp_null", preamp_null_deck(vdd, shift_common, dac_common, inputs))
    found = agreement.keyed(output, "null", range(len(inputs)))
    nulls = [found[index] for index in range(len(inputs))]
    gm_ratio = -(nulls[1] - nulls[0]) / (2 * SMALL)
    responses = [-null / gm_ratio for null in nulls[2:]]
    vc = agreement.compression_voltage(inputs[2:], responses)
    return gains["main"], gm_ratio, vc, gains["aux"] / gains["main"]


# core alone

def core_deck(vdd, vddd, source):
    """The core driven as in the macro: followers on 2 kohm sources, DAC at code 0 in its search state.

    Ideal sources on SHP, SHN, DACP and DACN would absorb the latch's kick,
    which moves both the trip point and the delay, so the core sees the
    project's own shift cell and DAC, as in the core bench.
    """
    return f"""VIGIL-COMP model: core driven by the shift cell and the DAC
{bench.includes(top=False)}

xcore shp shn dacp dacn clk outp outn ib_pre ib_aux vdda 0 vigil_core
xshift inp inn vcm cal_shift shp shn ib_shift vdda 0 vigil_shift
xdac trim_s {" ".join(bench.CODE_BITS)} cal_dac dacp dacn ib_dac vdda 0 vigil_dac
{supplies(vdd)}
vcm vcm 0 {VCM}
vcal_shift cal_shift 0 0
vcal_dac cal_dac 0 {vddd}
{bench.code_lines(0, vddd)}

* estimated wires between the blocks, as in the top level
xwshp shp 0 cparasitic C=15f
xwshn shn 0 cparasitic C=15f
xwdacp dacp 0 cparasitic C=20f
xwdacn dacn 0 cparasitic C=20f

* inputs through 2 kohm
{source}
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer, flops on the outputs as in the macro
vck ck 0 pulse(0 {vddd} {PERIOD} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xckbuf clk ck vddd 0 sg13g2_buf_4
{bench.flop_loads(vddd)}
"""


def core_search_deck(vdd, vddd):
    source = "\n".join([
        ".param vdiff=0",
        f"vsrcp srcp 0 {{{VCM}+vdiff/2}}",
        f"vsrcn srcn 0 {{{VCM}-vdiff/2}}",
    ])
    read = 2.58 * PERIOD
    return f"""{core_deck(vdd, vddd, source)}
.control
* two evaluations at a still input, the second one read after the falling
* edge, where the SR stage holds it
let low = {-SEARCH_SPAN}
let high = {SEARCH_SPAN}
let step = 0
while step < {SEARCH_STEPS + 2}
  if step = 0
    let vin = low
  else
    if step = 1
      let vin = high
    else
      let vin = (low + high) / 2
    end
  end
  alterparam vdiff = $&vin
  reset
  tran 20p {2.7 * PERIOD:.4g} 0 0.5n
  meas tran latched find v(outp) at={read:.4g}
  let up = latched gt {vdd / 2}
  echo search $&vin $&up
  if step > 1
    if up
      let high = vin
    else
      let low = vin
    end
  end
  let step = step + 1
end
.endc
.end
"""


def overdrive_sequence():
    """Signed overdrive of each cycle: warm-up, then each overdrive for a few cycles, alternating sign."""
    magnitudes = [OVERDRIVES[0]] * WARM_CYCLES + [od for od in OVERDRIVES for _ in range(GROUP_CYCLES)]
    return [magnitude * (-1) ** (index + 1) for index, magnitude in enumerate(magnitudes)]


def core_delay_deck(vdd, vddd, trip):
    """Each value holds from half a period before its rising edge to half a period after."""
    sequence = overdrive_sequence()
    points = {"p": [], "n": []}
    for index, overdrive in enumerate(sequence):
        level = trip + overdrive
        start = (index + 0.5) * PERIOD + (50e-12 if index else 0)
        end = (index + 1.5) * PERIOD
        for side, sign in (("p", 1), ("n", -1)):
            value = VCM + sign * level / 2
            points[side] += [f"{start:.6g} {value:.9g}", f"{end:.6g} {value:.9g}"]
    stop = (len(sequence) + 0.9) * PERIOD
    source = "\n".join([
        f"vsrcp srcp 0 pwl(0 {points['p'][1].split()[1]} {' '.join(points['p'])})",
        f"vsrcn srcn 0 pwl(0 {points['n'][1].split()[1]} {' '.join(points['n'])})",
    ])
    return f"""{core_deck(vdd, vddd, source)}
.control
tran 20p {stop:.6g}
wrdata model_core.txt v(clk) v(outp) v(outn)
.endc
.end
"""


def core_alone(vdd, vddd, folder):
    output = bench.run(folder, "model_core_search", core_search_deck(vdd, vddd))
    rows = agreement.echo_rows(output, "search", 2)
    if len(rows) != SEARCH_STEPS + 2:
        raise measure.MeasureError(f"core: {len(rows)} search points, expected {SEARCH_STEPS + 2}")
    trip = measure.search_trip(rows[:, 0], rows[:, 1])

    bench.run(folder, "model_core_delay", core_delay_deck(vdd, vddd, trip))
    wave = measure.read_table(folder / "model_core.txt", ["clk", "outp", "outn"])
    sequence = overdrive_sequence()
    settle = (WARM_CYCLES + 0.5) * PERIOD
    keep = wave["time"] > settle

    # the SR stage sets one output a gate after the other, so the later crossing ends the decision
    delays = np.maximum(*(measure.edge_delay(wave["time"][keep], wave["clk"][keep], wave[side][keep], vdd,
                                             "rise", period=PERIOD / 2) for side in ("outp", "outn")))
    if len(delays) != len(sequence) - WARM_CYCLES:
        raise measure.MeasureError(f"core: {len(delays)} decisions, expected {len(sequence) - WARM_CYCLES}")
    labels = [abs(value) for value in sequence[WARM_CYCLES:]]
    worst = agreement.worst_by_group(labels, delays)
    return trip, worst


# noise

def latch_estimate(vdd, vcm_latch, tau, netlist, folder):
    """The latch's input noise from its input device's density over the regeneration time constant.

    The noise bench's seeded latch transient takes minutes, too long for a
    bench that runs at every corner and again under a fault. We take the
    density of one latch input device and let each device's white noise pass
    a single pole of the fitted regeneration constant tau (bandwidth 1 / (4 tau)),
    which gives density / sqrt(2 tau) across the pair.
    """
    device = noise.latch_input_device(netlist)
    output = bench.run(folder, "model_latch_device", noise.input_density(vdd, vcm_latch, device))
    density = agreement.echo_rows(output, "density", 1)
    if len(density) != 1 or not density[0][0] > 0:
        raise measure.MeasureError(f"latch input density not read: {density}")
    return density[0][0] / math.sqrt(2 * tau)


def front_end_noise(vdd, vddd, tau, settled_gain, decision_gain, folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    devices = noise.headroom_devices(netlist)
    core_map, latch_source = None, netlist
    if noise.drawn_core(netlist):
        core_map = noise.core_groups(netlist)
        if not noise.SCHEMATIC_CORE.is_file():
            raise measure.MeasureError(f"{noise.SCHEMATIC_CORE} is missing; run make netlists")
        latch_source = noise.SCHEMATIC_CORE.read_text()
    output = bench.run(folder, "model_noise", noise.front_end(vdd, vddd, devices))
    level = agreement.echo_rows(output, "preamp_level", 2)
    gain = agreement.echo_rows(output, "gain", 1)
    if len(level) != 1 or len(gain) != 1:
        raise measure.MeasureError("front-end noise: preamp level or gain not read once")
    gain = gain[0][0]
    grouped, _ = noise.parts(noise.read_raw(folder / "noise1.raw"), core_map)
    latch = latch_estimate(vdd, sum(level[0]) / 2, tau, latch_source, folder)
    contributions, _ = measure.reset_referral(grouped, latch, gain, settled_gain, decision_gain)
    return measure.quadrature(contributions), contributions["latch"]


# front end through the top level

def front_end_deck(vdd, vddd, codes, guess=None):
    points = []
    for code in codes:
        points += [bench.code_alters(code, vddd), "op", f"echo null {code} $&v(srcd)", "destroy all"]
    body = "\n".join(points)
    start = ".option noopiter" if guess is None else f".nodeset v(srcd)={guess:.9g}"
    return f"""VIGIL-COMP model: DC null of the whole front end at a few codes
{bench.includes(top=True)}
xdut inp inn vcm clk clk_cal outp outn cal trim_s {" ".join(bench.CODE_BITS)} iref vdda vddd 0 vigil_comp

* CAL low, as in conversion: the followers see the input, and the DAC's half
* unit sits on the bus of the code's sign. The half unit only shifts each
* sign's nulls by half a step, so the fit gives each sign its own offset and
* the slope is the step.
vdda vdda 0 {vdd}
iref vdda iref 10u
vcm vcm 0 {VCM}
vclk clk 0 0
vclk_cal clk_cal 0 0
vcal cal 0 0
{bench.code_lines(0, vddd)}
{bench.flop_loads(vddd)}

* bench servo: the input that holds the preamp output at zero is the null
{bench.null_servo('xdut.xcore', VCM)}
{start}

.control
optran {0 if guess is None else 1} 1 1 0 1u 0
{body}
.endc
.end
"""


def front_end(vdd, vddd, folder):
    output = bench.run(folder, "model_front_end", front_end_deck(vdd, vddd, STEP_CODES), allow_errors=True)
    nulls = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "null":
            try:
                nulls[int(words[1])] = float(words[2])
            except ValueError:
                pass

    # a code whose operating point failed is solved alone from a guess on the others' line
    for code in [code for code in STEP_CODES if code not in nulls]:
        known = [other for other in STEP_CODES if other in nulls and other * code > 0]
        if len(known) < 2:
            raise bench.SimulationError(f"front end: code {code} and the others of its sign did not converge")
        guess = np.polyval(np.polyfit(known, [nulls[other] for other in known], 1), code)
        output = bench.run(folder, f"model_front_end_{code}", front_end_deck(vdd, vddd, [code], guess))
        nulls[code] = agreement.keyed(output, "null", [code])[code]
    return nulls


# model in Icarus

def model_steps(params, folder):
    names = agreement.model_names(MODEL.read_text())
    agreement.write_params(folder / PARAMS, params, names)
    (folder / "model_codes.txt").write_text("\n".join(str(code) for code in STEP_CODES) + "\n")
    program = folder / "model_step_tb.vvp"
    for command in (["iverilog", "-g2012", "-Wall", "-o", str(program), str(TESTBENCH), str(MODEL)],
                    ["vvp", "-n", str(program), f"+params={folder / PARAMS}", f"+codes={folder / 'model_codes.txt'}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / f"model_{command[0]}.log").write_text(text)
        if result.returncode != 0:
            raise bench.SimulationError(f"{command[0]} failed: {text.strip()[-300:]}")
    return agreement.model_report(text, STEP_CODES)


def main():
    vdd, vddd, folder = bench.corner()

    follower_gain, shift_common = shift_cell(vdd, folder)
    lsb, weights, half, full_scale, dac_common = dac_alone(vdd, vddd, shift_common, folder)
    preamp_gain, gm_ratio, vc, gm_ratio_open = preamp_alone(vdd, shift_common, dac_common, full_scale, folder)
    trip, delays = core_alone(vdd, vddd, folder)
    decision_gain, settled_gain = noise.front_end_gains(vdd, vddd, folder, trip)

    # a decision ends when the output has swung to the supply
    vswing = vdd
    fitted = {overdrive: delay for overdrive, delay in delays.items() if overdrive != CHECK_OVERDRIVE}
    t0, tau = agreement.delay_fit(list(fitted), list(fitted.values()), decision_gain, vswing)
    noise_v, latch_part = front_end_noise(vdd, vddd, tau, settled_gain, decision_gain, folder)

    params = {
        "vos_v": trip,
        "lsb_v": lsb,
        **{f"dac_weight_{bit}": weight for bit, weight in enumerate(weights)},
        "dac_weight_half": half,
        "gm_ratio": gm_ratio,
        "vc_v": vc,
        "follower_gain": follower_gain,
        "preamp_gain": preamp_gain,
        "decision_gain": decision_gain,
        "noise_v": noise_v,
        "t0_ns": t0 * 1e9,
        "tau_ns": tau * 1e9,
        "vswing_v": vswing,
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }
    trips, (_, model_delay) = model_steps(params, folder)
    model_step, model_half = agreement.signed_fit(STEP_CODES, [trips[code] for code in STEP_CODES])

    nulls = front_end(vdd, vddd, folder)
    front_end_step, front_end_half = agreement.signed_fit(STEP_CODES, [nulls[code] for code in STEP_CODES])

    print(measure.format_figure("trim_step_error_pct", agreement.step_error_pct(model_step, front_end_step)))
    print(measure.format_figure("model_step_mv", model_step * 1e3))
    print(measure.format_figure("front_end_step_mv", front_end_step * 1e3))
    print(measure.format_figure("model_half_step", model_half))
    print(measure.format_figure("front_end_half_step", front_end_half))
    for name, value in params.items():
        print(measure.format_figure(name, value))
    print(measure.format_figure("gm_ratio_open_loop", gm_ratio_open))
    print(measure.format_figure("settled_gain", settled_gain))
    print(measure.format_figure("dac_full_scale_mv", full_scale * 1e3))
    print(measure.format_figure("shift_common_v", shift_common))
    print(measure.format_figure("dac_common_v", dac_common))
    print(measure.format_figure("latch_part_mv", latch_part * 1e3))
    for overdrive, delay in delays.items():
        print(measure.format_figure(f"core_delay_{overdrive * 1e3:g}mv_ns".replace(".", "p"), delay * 1e9))
    print(measure.format_figure("model_delay_ns", model_delay))
    print(measure.format_figure("core_delay_ns", delays[CHECK_OVERDRIVE] * 1e9))


if __name__ == "__main__":
    main()
