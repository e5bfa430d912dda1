"""The datasheet's plots, from the output folders of one sign-off run.

Usage: plots.py RUN OUT, where RUN is the run's spec folder (build/signoff/vigil/spec
after `signoff run signoff/vigil.toml`) and OUT the folder for the PNGs.
"""

import importlib.util
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
FIGURE = {"figsize": (5.2, 3.4), "dpi": 110}


class PlotError(RuntimeError):
    """An output file that a plot needs is missing or unreadable."""


def figures(path):
    """The "name = number" lines of a bench's output."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"unreadable line {line!r} in {path}") from None
    return found


def folders(run, bench, corner):
    """Run folders of one bench at one corner: the plain run, or every mismatch sample."""
    plain = run / bench / corner
    if plain.is_dir():
        return [plain]
    samples = sorted((run / bench).glob(f"{corner}_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if not samples:
        raise PlotError(f"no run folder of {bench} at {corner} under {run}")
    return samples


def trim_nulls(folder):
    """Null input of every code from the trim bench's own log."""
    path = folder / "trim.log"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    nulls = {}
    for log in [path, *sorted(folder.glob("trim_*.log"))]:
        for line in log.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == "null":
                nulls[int(words[1])] = float(words[2])
    if sorted(nulls) != list(range(-127, 128)):
        raise PlotError(f"{folder}: {len(nulls)} of 255 codes")
    return nulls


def model_curves(params):
    """The model's trip point at every code and its delay against overdrive, from Icarus."""
    with tempfile.TemporaryDirectory() as work:
        binary = Path(work) / "curves.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/vigil_comp_model.sv"),
                        str(ROOT / "tb/vigil_comp_model_curves_tb.sv")], check=True)
        output = subprocess.run(["vvp", "-n", str(binary), f"+vigil_params={params}"], check=True,
                                capture_output=True, text=True).stdout
    transfer, delay = {}, []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["transfer"]:
            transfer[int(words[1])] = float(words[2])
        elif words[:1] == ["delay"]:
            delay.append((float(words[1]), float(words[2])))
    if len(transfer) != 255 or not delay:
        raise PlotError(f"the model's curves are incomplete for {params}")
    return transfer, delay


def model_params(run, corner):
    path = run / "model" / corner / "vigil_comp_model.params"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path


def plot_trim(run, out):
    figure, (transfer_axes, step_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.2, 5.0), dpi=110,
                                                      gridspec_kw={"height_ratios": [3, 2]})
    codes = list(range(-127, 128))
    for corner in CORNERS:
        nulls = trim_nulls(folders(run, "trim", corner)[0])
        model, _ = model_curves(model_params(run, corner))
        transfer_axes.plot(codes, [(nulls[c] - nulls[0]) * 1e3 for c in codes], color=COLOURS[corner], lw=1.0,
                           label=f"transistors, {corner}")
        transfer_axes.plot(codes, [(model[c] - model[0]) * 1e3 for c in codes], "--", color=COLOURS[corner],
                           lw=1.0, label=f"model, {corner}")
        step_axes.plot(codes[1:], [(nulls[c] - nulls[c - 1]) * 1e3 for c in codes[1:]], color=COLOURS[corner],
                       lw=0.7)
        step_axes.plot(codes[1:], [(model[c] - model[c - 1]) * 1e3 for c in codes[1:]], "--",
                       color=COLOURS[corner], lw=0.7)
    transfer_axes.set_ylabel("null less null at 0 (mV)")
    transfer_axes.grid(alpha=0.3)
    transfer_axes.legend(fontsize=6, ncol=2)
    step_axes.set_xlabel("signed trim code")
    step_axes.set_ylabel("step (mV)")
    step_axes.axhline(0.4, color="grey", lw=0.8, ls=":")
    step_axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trim_transfer.png")
    plt.close(figure)


def plot_decision(run, out):
    figure, axes = plt.subplots(**FIGURE)
    for corner in CORNERS:
        _, delay = model_curves(model_params(run, corner))
        axes.semilogx([v * 1e3 for v, _ in delay], [t for _, t in delay], color=COLOURS[corner],
                      lw=1.0, label=f"model, {corner}")
        printed = figures(run / "model" / corner / "command.log")
        points = sorted((float(m.group(1).replace("p", ".")), value) for name, value in printed.items()
                        if (m := re.fullmatch(r"core_delay_(\w+)mv_ns", name)))
        if not points:
            raise PlotError(f"no core delays in the model bench's output at {corner}")
        axes.semilogx([v for v, _ in points], [t for _, t in points], "o", color=COLOURS[corner], ms=4,
                      label=f"core, {corner}")
        decision = figures(folders(run, "decision", corner)[0] / "command.log")["decision_ns"]
        axes.semilogx([0.6], [decision], "s", mfc="none", color=COLOURS[corner], ms=6,
                      label=f"front end, {corner}")
    axes.set_xlabel("overdrive at the input (mV)")
    axes.set_ylabel("CLK to output (ns)")
    axes.axhline(2.0, color="grey", lw=0.8, ls=":")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "decision_time.png")
    plt.close(figure)


def plot_noise(run, out):
    parts = {corner: {name[5:-3]: value for name, value in figures(folders(run, "noise", corner)[0]
                                                                   / "command.log").items()
                      if name.startswith("part_") and name.endswith("_mv")} for corner in CORNERS}
    names = sorted(set().union(*parts.values()), key=lambda n: -parts["fast"].get(n, 0.0))
    figure, axes = plt.subplots(**FIGURE)
    width = 0.27
    for offset, corner in enumerate(CORNERS):
        axes.bar([i + (offset - 1) * width for i in range(len(names))],
                 [parts[corner].get(n, 0.0) for n in names], width, color=COLOURS[corner], label=corner)
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels([n.replace("_", " ") for n in names], rotation=30, ha="right", fontsize=7)
    axes.set_ylabel("input-referred rms (mV)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise_parts.png")
    plt.close(figure)


def renderer(script):
    """The plot() of a layout script, loaded by path (both scripts are called plot.py)."""
    spec = importlib.util.spec_from_file_location(f"render_{script.parent.name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.plot


def plot_layouts(run, out):
    core = ROOT / "build/gds/vigil_core.gds"
    routed = [path for path in run.glob("flow/*/orfs/results/ihp-sg13g2/vigil_cal/base/6_final.gds")]
    if not core.is_file():
        raise PlotError(f"missing {core}")
    if len(routed) != 1:
        raise PlotError(f"{len(routed)} routed layouts of vigil_cal under {run / 'flow'}, expected one")
    renderer(ROOT / "layout/plot.py")(str(core), str(out / "vigil_core_layout.png"))
    renderer(ROOT / "flow/plot.py")(str(routed[0]), str(out / "vigil_cal_routed.png"))


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    plot_trim(run, out)
    plot_decision(run, out)
    plot_noise(run, out)
    plot_layouts(run, out)


if __name__ == "__main__":
    main()
