"""Flow bench: vigil_cal through flow/run.sh, figures from the flow's reports."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vigil import flow_reports  # noqa: E402
from vigil.measure import MeasureError, format_figure  # noqa: E402

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "vigil_cal" / "base"


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text(errors="replace")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    work = Path(folder) / "orfs"

    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)])
    if result.returncode != 0:
        raise MeasureError(f"flow/run.sh failed with exit code {result.returncode}")

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    violations = flow_reports.route_violations(read(logs / "5_2_route.log"))
    slacks = flow_reports.corner_slacks(read(reports / "6_finish_corners.rpt"))
    stock = flow_reports.finish_worst_slack(read(reports / "6_finish.rpt"))

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"corner report: no section for {', '.join(missing)}")

    # The stock report rounds to 10 ps, so the two may differ by up to 5 ps.
    worst_setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    if abs(worst_setup - stock) > 0.0051:
        raise MeasureError(
            f"corner report's worst setup {worst_setup} ns against the stock report's {stock} ns")

    print(format_figure("route_violations", violations))
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(format_figure(f"{check}_slack_{corner}_ns", slacks[(corner, check)]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
