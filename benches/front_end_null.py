"""Front end's DC offset per mismatch sample of an offset run: front_end_null.py RUN CORNER FIRST LAST [JOBS].

The deck places the four leaves first, as the offset bench does, so sample k
draws the same parts as the offset bench's sample k. A servo on the inputs
holds the preamp outputs equal with the clock low, so the latch is left out.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from vigil import bench  # noqa: E402
import latch_trip  # noqa: E402

VCM = 0.3


def deck(header, cells, vdd, vddd, skip_direct=False):
    """With skip_direct set, ngspice skips its direct solution, goes straight
    to gmin stepping and never falls back to a transient operating point (as
    the trim bench); otherwise it takes its default steps, the retry for a
    sample where gmin and source stepping fail."""
    start = ".option noopiter" if skip_direct else ""
    fallback = "optran 0 1 1 0 1u 0" if skip_direct else ""
    return f"""VIGIL-COMP front-end null at one mismatch sample
.include {header}
.include {cells}

{bench.leaves(vdd, vddd, cal_shift=False, cal_dac=True)}
vclk clk 0 0

* bench servo: the input that holds the preamp outputs equal
{bench.null_servo('xcore', VCM)}
{start}

.control
{fallback}
op
echo null $&v(srcd)
.endc
.end
"""


def null(task):
    run, corner, sample, work = task
    source = run / "spec" / "offset" / f"{corner}_sample_1"
    text = (source / "header.spice").read_text()
    text, count = re.subn(r"(?m)^(\.option seed=)\d+", rf"\g<1>{sample}", text)
    if count != 1:
        raise SystemExit(f"{source}: no seed line")
    folder = work / corner / str(sample)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    vdd, vddd = latch_trip.corner_supplies(text)
    cells = (source / "cells.spice").resolve()
    try:
        output = bench.run(folder, "null", deck(folder / "header.spice", cells, vdd, vddd, skip_direct=True))
    except bench.SimulationError as error:
        # slow sample 139 of commit a6eb826 failed every stepping method this way,
        # and ngspice's default steps solved it in one second
        if "operating point could not be simulated" not in (folder / "null.log").read_text():
            raise
        print(f"{corner} {sample}: retried with ngspice's default steps ({error})", file=sys.stderr)
        output = bench.run(folder, "null", deck(folder / "header.spice", cells, vdd, vddd, skip_direct=False))
    rows = bench.values(output, "null")
    if len(rows) != 1 or len(rows[0]) != 1:
        raise bench.SimulationError(f"{folder}: no null read")
    return sample, rows[0][0]


def main(run, corner, first, last, jobs=2):
    run = run.resolve()
    os.environ["SPICE_USERINIT_DIR"] = str(run / "spice")
    work = Path("build/front_end_null").resolve()
    tasks = [(run, corner, sample, work) for sample in range(first, last + 1)]
    with ThreadPoolExecutor(jobs) as pool:
        for sample, value in pool.map(null, tasks):
            print(f"{corner} {sample} front_end_null_mv = {value * 1e3:.5f}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        raise SystemExit(__doc__.splitlines()[0])
    main(Path(sys.argv[1]), sys.argv[2], int(sys.argv[3]), int(sys.argv[4]), int(sys.argv[5]) if len(sys.argv) > 5 else 2)
