#!/usr/bin/env python3
"""Runs the sequencer testbenches and reset test in Icarus Verilog and prints their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_lgcp_1"
SIMULATION_TIMEOUT_S = 900

# the two failure counts add up to one figure
BENCHES = [
    ("sequencer_tb", ["benches/sequencer_tb.sv", "rtl/eggdoc_model.sv", "rtl/eggdoc_sequencer.sv"], "failures"),
    ("sequencer_powerup_tb", ["benches/sequencer_powerup_tb.sv", "rtl/eggdoc_sequencer.sv"], "failures"),
    ("sequencer_reset_tb", ["benches/sequencer_reset_tb.sv", "rtl/eggdoc_sequencer.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count that a log prints once as 'name = N'."""
    if re.search(r"(?m)^(FATAL|ERROR)\b", text):
        raise BenchError("the simulation stopped on an error")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines of {name}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def extract_cell(library, out):
    """Copy one module of the kit's cell models, because Icarus cannot parse the whole file."""
    text = library.read_text()
    match = re.search(rf"(?ms)^module {CELL} .*?^endmodule", text)
    if not match:
        raise BenchError(f"{CELL} is not in {library}")
    out.write_text(match.group(0) + "\n")


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    for library in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        if not (models / library).is_file():
            raise BenchError(f"{models / library} is missing")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqdev" / "sequencer").resolve()
    work.mkdir(parents=True, exist_ok=True)

    cell = work / f"{CELL}.v"
    extract_cell(models / "sg13g2_stdcell.v", cell)

    # iverilog warns about the cell's timing checks, which these benches do not need
    totals = {}
    for top, sources, name in BENCHES:
        image = work / f"{top}.vvp"
        image.unlink(missing_ok=True)
        compile_command = ["iverilog", "-g2012", "-gspecify", "-s", top, "-o", str(image)]
        compile_command += [str(ROOT / source) for source in sources] + [str(cell), str(models / "sg13g2_udp.v")]
        run(compile_command, work / f"{top}.compile.log", work)
        output = run(["vvp", "-n", str(image)], work / f"{top}.log", work)
        totals[name] = totals.get(name, 0) + figure(output, name)
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"{top}: {line}", file=sys.stderr)

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)
