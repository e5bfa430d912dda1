"""Untrimmed offset sigma of the model against the offset bench's mismatch samples on the drawn core."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from vigil import sweeps
from vigil.calibration_yield import figure, read_source, samples
from vigil.measure import MeasureError

CORNERS = ["tt", "slow", "fast"]
MINIMUM_SAMPLES = 8
TOLERANCE = 0.2


# the transistors

def transistor_figures(run, corners, minimum=MINIMUM_SAMPLES):
    """Each corner's trip points (mV) over its samples, and the trip point without mismatch."""
    trips = samples(run, "offset", corners, minimum)
    result = {}
    for corner in corners:
        values = np.array([trips[corner][key] for key in sorted(trips[corner])])
        nominal = figure(Path(run) / "spec" / "offset" / corner / "command.log", "offset_mv")
        result[corner] = {"trips": values, "nominal": nominal}
    return result


def read_nulls(path, corners, samples):
    """The front end's DC offsets (mV) by corner and sample, from benches/front_end_null.py's lines.

    Every corner must have samples 1 to N, with N at least `samples`, each once.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    found = {corner: {} for corner in corners}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (\d+) front_end_null_mv = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
        corner, sample = match.group(1), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        if corner in found:
            if sample in found[corner]:
                raise MeasureError(f"{path}:{number}: {corner} sample {sample} given twice")
            found[corner][sample] = value
    result = {}
    for corner, values in found.items():
        if sorted(values) != list(range(1, len(values) + 1)) or len(values) < samples:
            raise MeasureError(f"{path}: {corner} has samples {len(values)}, not 1 to at least {samples} in full")
        result[corner] = np.array([values[key] for key in sorted(values)])
    return result


def split_estimate(trips, nulls):
    """The transistors' sigma (mV) from the front end's spread over every null and the latch's over the
    samples of the offset run (trip point less the same sample's null), taken as independent."""
    front = float(nulls.std(ddof=1))
    latch = trips - nulls[:trips.size]
    return {"front": front, "latch": float(latch.std(ddof=1)), "count": nulls.size,
            "sigma": math.hypot(front, float(latch.std(ddof=1))),
            "correlation": float(np.corrcoef(nulls[:trips.size], latch)[0, 1])}


# comparison

def compare(transistors, model, tolerance=TOLERANCE):
    """One row a corner: the transistors' sigma and its 95 % interval, the model's sigma, and their ratio.

    transistors maps a corner to its trip points and nominal trip point (mV),
    model maps it to the model's derived sigma and vos_v (V).
    """
    rows = {}
    for corner, item in transistors.items():
        if corner not in model:
            raise MeasureError(f"no model sigma at {corner}")
        trips = item["trips"]
        if trips.size < 2:
            raise MeasureError(f"{corner}: a sigma needs at least two samples")
        sigma = float(trips.std(ddof=1))
        derived = model[corner]["sigma"] * 1e3
        if not sigma > 0 or not derived > 0:
            raise MeasureError(f"{corner}: sigma of {sigma:g} mV from the transistors and {derived:g} mV from the model")
        low, high = sweeps.sigma_interval(sigma, trips.size)
        ratio = derived / sigma
        rows[corner] = {
            "count": trips.size,
            "sigma": sigma,
            "low": low,
            "high": high,
            "model": derived,
            "ratio": ratio,
            "met": abs(ratio - 1) <= tolerance,
            "mean": float(trips.mean()),
            "mean_error": sigma / np.sqrt(trips.size),
            "nominal": item["nominal"],
            "vos": model[corner]["vos"] * 1e3,
        }
    return rows


# report

def changed_files(first, second):
    """Files that differ between the commits of two revision lines."""
    commits = [line.split()[1] for line in (first, second)]
    result = subprocess.run(["git", "diff", "--name-only", *commits], cwd=sweeps.ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise MeasureError(f"cannot compare {commits[0]} with {commits[1]}: {result.stderr.strip()}")
    return result.stdout.split()


def report(rows, run, command, run_source, model_command, model_source, budgets, splits=None):
    missed = [corner for corner, row in rows.items() if not row["met"]]
    out = [
        "# Untrimmed offset sigma: model against the drawn core",
        "",
        f"Generated by `make offset-sigma` on {model_source}, through `python3 -m vigil.offset_sigma`. "
        "Edit vigil/offset_sigma.py or vigil/sweeps.py, not this file.",
        "",
        f"The transistors' figures come from `{command}`, run on {run_source}, which simulates the drawn core "
        "from its extraction as every sign-off bench does. Each sample's figure is the untrimmed trip point "
        "that the offset bench bisects at the input, and the sigma is the sample standard deviation. The model's "
        f"sigma is the offset sweep's budget of matched pairs (the sweep report \"Untrimmed offset of the model\"), "
        f"derived on the parameters of `{model_command}`.",
        "",
    ]
    if run_source.split()[:2] != model_source.split()[:2]:
        files = changed_files(run_source, model_source)
        out += [f"The two revisions differ in {', '.join(files) if files else 'no file'}.", ""]
    out += [
        f"A corner passes when the model's sigma is within {TOLERANCE * 100:g} % of the transistors'. The "
        "interval is the 95 % interval of the transistors' sigma for its number of samples.",
        "",
        "| Corner | Samples | Transistors' sigma (mV) | 95 % interval (mV) | Model's sigma (mV) | Model / transistors | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, row in rows.items():
        out.append(f"| {corner} | {row['count']} | {row['sigma']:.2f} | {row['low']:.2f} to {row['high']:.2f} | "
                   f"{row['model']:.2f} | {row['ratio']:.2f} | {'pass' if row['met'] else 'miss'} |")
    out += [
        "",
        "The systematic offset: the mean of the samples with its standard error, the trip point without "
        "mismatch, and the model's `vos_v` (the model bench's trip point of the core driven by the shift cell "
        "and the DAC).",
        "",
        "| Corner | Mean of the samples (mV) | Without mismatch (mV) | Model's vos_v (mV) |",
        "|---|---|---|---|",
    ]
    for corner, row in rows.items():
        out.append(f"| {corner} | {row['mean']:.2f} +/- {row['mean_error']:.2f} | {row['nominal']:.3f} | "
                   f"{row['vos']:.3f} |")
    if splits:
        out += [
            "",
            "The 32 samples leave the sigma uncertain by about an eighth, so each sample is also split into its "
            "front end and its latch. benches/front_end_null.py nulls the preamp outputs with a servo on the inputs "
            "and the clock low, with the leaves placed first as in the offset bench, so sample k is the same part. "
            "The front end's sigma is taken over every null, and the latch's part over the offset run's samples "
            "as the trip point less the same sample's null. Taken as independent, they give the split estimate. "
            "This comparison is given beside the one above and does not decide it.",
            "",
            "| Corner | Front end (mV) | Nulls | Latch part (mV) | Their correlation in the samples | Split estimate (mV) | Model / split estimate |",
            "|---|---|---|---|---|---|---|",
        ]
        for corner, item in splits.items():
            out.append(f"| {corner} | {item['front']:.2f} | {item['count']} | {item['latch']:.2f} | "
                       f"{item['correlation']:+.2f} | {item['sigma']:.2f} | {rows[corner]['model'] / item['sigma']:.2f} |")
    out += ["", "The model's budget at each corner, input-referred sigma of each part (mV):", ""]
    labels = [row[0] for row in next(iter(budgets.values()))]
    out += ["| Part | " + " | ".join(budgets) + " |", "|---|" + "---|" * len(budgets)]
    for index, label in enumerate(labels):
        out.append(f"| {label} | " + " | ".join(f"{budgets[corner][index][-1] * 1e3:.3f}" for corner in budgets) + " |")
    out += [""]
    if missed:
        out.append(f"The model misses the {TOLERANCE * 100:g} % bound at {', '.join(missed)}.")
    else:
        out.append(f"The model is within {TOLERANCE * 100:g} % of the transistors at every corner.")
    return "\n".join(out) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the signoff sim folder of the offset bench")
    parser.add_argument("--command", required=True, help="the signoff sim command that made it")
    parser.add_argument("--source-file", required=True, help="the revision stamped before that run")
    parser.add_argument("--model-run", required=True, help="the signoff sim folder of the model bench")
    parser.add_argument("--model-command", required=True, help="the signoff sim command that made it")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=MINIMUM_SAMPLES, help="fewest samples a corner may have")
    parser.add_argument("--nulls", help="benches/front_end_null.py's output over the same samples and more")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/offset_sigma/sweep")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        if arguments.samples < 2:
            raise MeasureError("a sigma needs at least two samples")
        transistors = transistor_figures(arguments.run, corners, arguments.samples)
        run_source = read_source(arguments.source_file)
        model_source = sweeps.revision()
        files = {corner: sweeps.find_params(arguments.model_run, corner) for corner in corners}
        derived, _ = sweeps.derive(files, arguments.work, arguments.model_run, arguments.jobs)
        model = {corner: {"sigma": item["sigma"], "vos": item["params"]["vos_v"]} for corner, item in derived.items()}
        rows = compare(transistors, model)
        budgets = {corner: item["rows"] for corner, item in derived.items()}
        splits = None
        if arguments.nulls:
            nulls = read_nulls(arguments.nulls, corners, max(item["trips"].size for item in transistors.values()))
            splits = {corner: split_estimate(transistors[corner]["trips"], nulls[corner]) for corner in corners}
        text, missed = report(rows, arguments.run, arguments.command, run_source, arguments.model_command,
                              model_source, budgets, splits)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"offset sigma: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    if missed:
        print(f"offset sigma: the model misses {TOLERANCE * 100:g} % at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
