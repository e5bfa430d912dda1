"""Controller bench: the self-checking testbench of vigil_cal around the model."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import rtl  # noqa: E402

ROOT = rtl.ROOT
SOURCES = [ROOT / "tb/vigil_cal_tb.sv", ROOT / "rtl/vigil_cal.sv", ROOT / "rtl/vigil_comp_model.sv"]
PARAMS = ROOT / "tests/cases/logic/typical_params.txt"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        params = folder / "logic_params.txt"
        params.write_text(rtl.plain_params(PARAMS.read_text()))
        program = rtl.build(SOURCES, "vigil_cal_tb", folder / "vigil_cal_tb.vvp", folder)
        output = rtl.simulate(program, folder, [f"+logic_params={params}"], timeout=600)
        failures = rtl.count(output, "failures")
        rtl.count(output, "checks")
    except (rtl.RtlError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    shown = [line for line in output.splitlines() if line.startswith("FAIL ")]
    for line in shown[:40]:
        print(line)
    if len(shown) > 40:
        print(f"... {len(shown) - 40} more lines like these in the run's log")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
