"""Reset test: unknown outputs of vigil_cal around reset, clock running and still."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vigil import rtl  # noqa: E402


def unknown_outputs(controller, folder):
    """Build the reset test against a controller source and return its count."""
    folder = Path(folder).resolve()
    program = rtl.build([rtl.ROOT / "tb/vigil_cal_reset_tb.sv", Path(controller).resolve()],
                        "vigil_cal_reset_tb", folder / "vigil_cal_reset_tb.vvp", folder)
    output = rtl.simulate(program, folder, timeout=300)
    return tally(output), output


def tally(output):
    """Unknown outputs of one run; a run that read no output fails."""
    rtl.positive_count(output, "reads")
    return rtl.count(output, "unknown_outputs")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        count, output = unknown_outputs(rtl.ROOT / "rtl/vigil_cal.sv", folder)
    except (rtl.RtlError, OSError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        sys.exit(1)
    shown = [line for line in output.splitlines() if line.startswith("UNKNOWN ")]
    for line in shown[:40]:
        print(line)
    if len(shown) > 40:
        print(f"... {len(shown) - 40} more lines like these in the run's log")
    print(f"reads = {rtl.count(output, 'reads')}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
