"""Controller bench: the self-checking testbench of vigil_cal around the model, on each corner's parameters."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import rtl  # noqa: E402

ROOT = rtl.ROOT
SOURCES = [ROOT / "tb/vigil_cal_tb.sv", ROOT / "rtl/vigil_cal.sv", ROOT / "rtl/vigil_comp_model.sv"]
CORNERS = ["tt", "slow", "fast"]
PARAMS = {corner: ROOT / f"tests/cases/logic/{corner}_params.txt" for corner in CORNERS}
SHOWN = 40


def tally(output):
    """Failures and checks of one run; a run that checked nothing fails."""
    checks = rtl.positive_count(output, "checks")
    failures = rtl.count(output, "failures")
    if failures > checks:
        raise rtl.RtlError(f"{failures} failures in {checks} checks")
    return failures, checks


def run(folder, params=PARAMS):
    """Failures, checks and FAIL lines of the testbench on every corner's parameter file."""
    plain = {}
    for corner, path in params.items():
        plain[corner] = folder / f"logic_params_{corner}.txt"
        plain[corner].write_text(rtl.plain_params(Path(path).read_text()))
    program = rtl.build(SOURCES, "vigil_cal_tb", folder / "vigil_cal_tb.vvp", folder)
    results = {}
    for corner, path in plain.items():
        output = rtl.simulate(program, folder, [f"+logic_params={path}"], timeout=600,
                              log_name=f"vigil_cal_tb_{corner}.log")
        failures, checks = tally(output)
        shown = [line for line in output.splitlines() if line.startswith("FAIL ")]
        results[corner] = (failures, checks, shown)
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        results = run(folder)
    except (rtl.RtlError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    for corner, (_, _, shown) in results.items():
        for line in shown[:SHOWN]:
            print(f"{corner} {line}")
        if len(shown) > SHOWN:
            print(f"... {len(shown) - SHOWN} more lines like these in vigil_cal_tb_{corner}.log")
    for corner, (failures, checks, _) in results.items():
        print(f"failures_{corner} = {failures}")
        print(f"checks_{corner} = {checks}")
    print(f"failures = {sum(failures for failures, _, _ in results.values())}")


if __name__ == "__main__":
    main()
