"""Running ngspice from the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|^Undefined parameter|Unable to open", re.M)
CODE_BITS = ["trim_m6", "trim_m5", "trim_m4", "trim_m3", "trim_m2", "trim_m1", "trim_m0"]


class SimulationError(RuntimeError):
    """ngspice stopped or reported an error, so no figure can come from the run."""


def corner():
    """Supply, digital supply and run folder of this corner and sample."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    return vdd, vddd, Path(os.environ.get("SIGNOFF_DIR", "."))


def includes(top=True):
    """Model header, the built cells and, where wanted, the hand-written top level."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if top:
        lines.append(f".include {ROOT}/cells/vigil_comp.spice")
    return "\n".join(lines)


def header_at(temp):
    """The model header with its temperature replaced, for benches that sweep it themselves."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    if count != 1:
        raise SimulationError(f"the model header has {count} .temp lines, expected one")
    return text


def run(folder, name, text, allow_errors=False):
    """Write and run one deck; returns ngspice's output, or raises on any error.

    With allow_errors the caller checks each result itself, and only a
    non-zero exit raises.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    found = FAILURE.search(output)
    if result.returncode != 0 or (found and not allow_errors):
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {reason}; see {folder / (name + '.log')}")
    return output


def values(output, key):
    """Numbers printed by `echo KEY a b ...` lines, one tuple a line."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                rows.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise SimulationError(f"unreadable line {line!r}") from None
    return rows


def code_levels(code, vddd):
    """Levels of TRIM_S and TRIM_M6..0 for a signed code (positive raises the trip point)."""
    magnitude = abs(code)
    if magnitude > 127:
        raise ValueError(f"code {code} is outside -127..127")
    bits = [(magnitude >> (6 - index)) & 1 for index in range(7)]
    return [vddd * (code > 0)] + [vddd * bit for bit in bits]


def leaves(vdd, vddd, cal_shift, cal_dac, code=0, vcm=0.3, code_sources=True):
    """The four leaves placed one by one, core first, with supply, reference, VCM and control sources.

    The followers' inputs are inp and inn and the latch clock is clk, all left
    to the bench. CAL of the shift cell and of the DAC are set apart, so a
    bench can hold the DAC in its search state while the input is connected.
    """
    bits = " ".join(CODE_BITS)
    lines = [
        "xcore shp shn dacp dacn clk outp outn ib_pre ib_aux vdda 0 vigil_core",
        "xshift inp inn vcm cal_shift shp shn ib_shift vdda 0 vigil_shift",
        f"xdac trim_s {bits} cal_dac dacp dacn ib_dac vdda 0 vigil_dac",
        "xbias iref ib_shift ib_pre ib_aux ib_dac vdda 0 vigil_bias",
        f"vdda vdda 0 {vdd}",
        "iref vdda iref 10u",
        f"vcm vcm 0 {vcm}",
        f"vcal_shift cal_shift 0 {vddd if cal_shift else 0}",
        f"vcal_dac cal_dac 0 {vddd if cal_dac else 0}",
    ]
    if code_sources:
        lines.append(code_lines(code, vddd))
    return "\n".join(lines)


def code_lines(code, vddd):
    """Sources of TRIM_S and TRIM_M6..0 at a signed code."""
    levels = code_levels(code, vddd)
    lines = [f"vtrim_s trim_s 0 {levels[0]}"]
    lines += [f"v{bit} {bit} 0 {level}" for bit, level in zip(CODE_BITS, levels[1:])]
    return "\n".join(lines)


def code_alters(code, vddd):
    """alter lines that move those sources to another code."""
    levels = code_levels(code, vddd)
    lines = [f"alter vtrim_s dc={levels[0]}"]
    lines += [f"alter v{bit} dc={level}" for bit, level in zip(CODE_BITS, levels[1:])]
    return "\n".join(lines)


def null_servo(core, vcm):
    """A bench servo on the inputs: srcd is the differential input that holds
    the preamp outputs of `core` (its instance path) equal. A loop gain near
    4000 leaves 0.03 % of scale error. The inputs go through 2 kohm."""
    return f"""eservo srcd 0 {core}.prep {core}.pren -1e3
bsrcp srcp 0 v={vcm}+v(srcd)/2
bsrcn srcn 0 v={vcm}-v(srcd)/2
rsrcp srcp inp 2k
rsrcn srcn inn 2k"""


def flop_loads(vddd):
    """Kit flops on OUTP and OUTN, clocked on the falling CLK edge through a kit inverter."""
    return "\n".join([
        f"vddd vddd 0 {vddd}",
        "xckinv ckn clk vddd 0 sg13g2_inv_1",
        "xflopp dec decn ckn outp vddd vddd 0 sg13g2_dfrbp_1",
        "xflopn spare sparen ckn outn vddd vddd 0 sg13g2_dfrbp_1",
    ])


def deck_from(path, replacements):
    """A committed deck with whole lines replaced; each old line must occur exactly once."""
    lines = Path(path).read_text().split("\n")
    for old, new in replacements:
        found = [index for index, line in enumerate(lines) if line == old]
        if len(found) != 1:
            raise SimulationError(f"{path} must hold the line {old!r} once, not {len(found)} times")
        lines[found[0]] = new
    return "\n".join(lines)


def run_includes():
    """Replacements that point a committed deck's header.spice and cells.spice at this run's."""
    return [(".include header.spice", f".include {os.environ['SIGNOFF_HEADER']}"),
            (".include cells.spice", f".include {os.environ['SIGNOFF_NETLIST']}")]


REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$", re.M)


def cosim_reversals(output, limit=10e-12):
    """Count d_cosim's time reversals and return the output without them.

    When ngspice rejects a time step after Icarus has advanced, the shim
    reports a time reversal and applies the late input at its own time. A
    reversal of a few ps is harmless against a 5 ns clock; a longer one
    raises.
    """
    count = 0
    for match in REVERSAL.finditer(output):
        try:
            ahead, asked = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise SimulationError(f"unreadable line {match.group(0)!r}") from None
        if not 0 <= ahead - asked <= limit:
            raise SimulationError(f"d_cosim went back {ahead - asked:.3g} s, more than {limit:g} s")
        count += 1
    return count, REVERSAL.sub("", output)


def check(name, output):
    """Raise on any error line left in a run's output."""
    found = FAILURE.search(output)
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()}")
