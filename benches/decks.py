"""Decks that a command bench runs itself, on the run's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def subcircuits(path, seen=(), follow=True):
    """Names of the subcircuits that a netlist file, and unless follow is false the files it includes, define."""
    path = Path(path).resolve()
    if path in seen:
        return set()
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif follow and len(words) == 2 and words[0].lower() == ".include":
            names |= subcircuits(path.parent / words[1].strip('"'), seen + (path,))
    return names


def inlined(path, seen=(), provided=frozenset()):
    """A project file's lines with its own relative includes inlined and $ROOT set to the project.
    An include that defines a subcircuit in provided is left out, since the run's netlist holds it."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path.name} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            part = path.parent / words[1].strip('"')
            if part.is_file() and subcircuits(part, follow=False) & provided:
                lines.append(f"* {words[1]} is in the run's netlist")
            else:
                lines += inlined(part, seen + (path,), provided)
        else:
            lines.append(line)
    return lines


def compose(deck, out, params=None):
    """The deck with the run's header and netlist, its project includes inlined, and the values of
    params on the .param lines that name them."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run the bench through signoff")
    lines = inlined(deck, provided=frozenset(subcircuits(os.environ["SIGNOFF_NETLIST"])))
    params = params or {}
    body = []
    found = set()
    for line in lines[1:]:
        if line.startswith(".param "):
            words = line.split()
            for index, word in enumerate(words[1:], 1):
                name = word.split("=")[0]
                if name in params:
                    words[index] = f"{name}={params[name]}"
                    found.add(name)
            line = " ".join(words)
        body.append(line)
    missing = [name for name in params if name not in found]
    if missing:
        raise BenchError(f"{Path(deck).name} has no .param line for {', '.join(missing)}")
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
