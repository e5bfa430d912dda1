"""Icarus builds and runs for the controller's testbenches."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBLEM = re.compile(r"\b(warning|error|sorry)\s*:", re.I)
RUNTIME_PROBLEM = re.compile(r"^(FATAL|ERROR|VVP error|internal error)\b", re.M)


class RtlError(RuntimeError):
    """The testbench could not be built or did not run to its end."""


def build(sources, top, output, folder):
    """Compile with iverilog -g2012 -Wall; any warning fails like an error.

    The log is left in the folder as TOP.build.log.
    """
    folder = Path(folder)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)] + [str(s) for s in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.build.log").write_text(log)
    found = PROBLEM.search(log)
    if result.returncode != 0 or found:
        first = next((line for line in log.splitlines() if PROBLEM.search(line)), f"exit code {result.returncode}")
        raise RtlError(f"{top} does not build cleanly: {first.strip()}")
    return Path(output)


def simulate(program, folder, plusargs=(), timeout=600, log_name=None):
    """Run a built testbench under vvp and return what it printed.

    A non-zero exit, a $fatal or a runtime error, or more than `timeout`
    seconds raise. The output is left in the folder as LOG_NAME.
    """
    folder = Path(folder)
    program = Path(program)
    log = folder / (log_name or f"{program.stem}.log")
    try:
        result = subprocess.run(["vvp", "-n", str(program)] + list(plusargs), cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RtlError(f"{program.name} still running after {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    found = RUNTIME_PROBLEM.search(output)
    if result.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {result.returncode}"
        raise RtlError(f"{program.name} stopped: {reason}; see {log}")
    return output


def count(output, name):
    """The whole number printed once as 'NAME = N'."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise RtlError(f"no '{name} =' line in the output")
    if len(lines) > 1:
        raise RtlError(f"'{name} =' printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise RtlError(f"unreadable line {lines[0]!r}")
    return int(match.group(1))


def positive_count(output, name):
    """count() of a line that must be above zero, such as a testbench's number of checks."""
    value = count(output, name)
    if value == 0:
        raise RtlError(f"'{name} = 0': the testbench checked nothing")
    return value


def plain_params(text):
    """A parameter file without its comments, as the model's loader reads it.

    The model takes only 'name value' lines, so '#' comments and blank lines
    are dropped here, and any other line must be a name and a number.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        words = body.split()
        if len(words) != 2 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", words[0]):
            raise RtlError(f"line {number}: expected 'name value', got {line.strip()!r}")
        try:
            float(words[1])
        except ValueError:
            raise RtlError(f"line {number}: {words[1]!r} is not a number") from None
        lines.append(f"{words[0]} {words[1]}")
    if not lines:
        raise RtlError("no parameters")
    names = [line.split()[0] for line in lines]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RtlError(f"parameters given twice: {', '.join(repeated)}")
    return "\n".join(lines) + "\n"


def localparam(text, name):
    """The value of `localparam int unsigned NAME = N;`, which must appear exactly once."""
    pattern = rf"^\s*localparam\s+int\s+unsigned\s+{re.escape(name)}\s*=\s*(\d+)\s*;"
    found = re.findall(pattern, text, re.M)
    if not found:
        raise RtlError(f"no 'localparam int unsigned {name} = N;' in the source")
    if len(found) > 1:
        raise RtlError(f"localparam {name} is declared {len(found)} times")
    return int(found[0])
