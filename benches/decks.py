"""Decks that a command bench runs itself, on the run's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def inlined(path, seen=()):
    """A project file's lines with its own relative includes inlined and $ROOT set to the project."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path.name} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines += inlined(path.parent / words[1].strip('"'), seen + (path,))
        else:
            lines.append(line)
    return lines


def compose(deck, out, params=None):
    """The deck with the run's header and netlist, its project includes inlined, and the values of
    params on the .param line that names them."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run the bench through signoff")
    lines = inlined(deck)
    body = []
    for line in lines[1:]:
        if params and line.startswith(".param ") and line.split()[1].split("=")[0] in params:
            line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
        body.append(line)
    if params and not any(line.startswith(".param " + next(iter(params))) for line in body):
        raise BenchError(f"{Path(deck).name} has no .param line for {', '.join(params)}")
    header = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    Path(out).write_text("\n".join(header + body) + "\n")


def ngspice(deck, workdir):
    """Runs the deck in workdir and gives its log; fails on any sign of a failed simulation."""
    log = Path(workdir) / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    for sign in ("timestep too small", "simulation(s) aborted", "Error:", "error:", "mismatched XSPICE"):
        if sign in text:
            raise BenchError(f"{log.name}: ngspice reports '{sign}'")
    if result.returncode != 0:
        raise BenchError(f"{log.name}: ngspice exit {result.returncode}")
    return text


def printed(text):
    """Figures that a deck printed as 'name = number'."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}
