#!/usr/bin/env python3
"""Wake-up benches: the settled output from a DC sweep of eggdoc_analog, then the stage's wake-up in a
second ngspice process. Icarus starts once in a process, so a deck with the sequencer's logic view
runs one analysis, and a reference swept in the same circuit as the stage under test takes minutes
more while that stage sits unpowered."""

import os
import sys
from pathlib import Path

import wakeup_error
from decks import ROOT, BenchError, compose, ngspice, printed


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "wakeup"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    workdir.mkdir(parents=True, exist_ok=True)

    compose(ROOT / "benches/wakeup_reference.sp", workdir / "wakeup_reference.sp")
    ngspice(workdir / "wakeup_reference.sp", workdir)
    settled = wakeup_error.reference(workdir / "wakeup_reference.txt")

    compose(ROOT / f"benches/{name}.sp", workdir / f"{name}.sp")
    for figure, value in printed(ngspice(workdir / f"{name}.sp", workdir)).items():
        print(f"{figure} = {value:.6g}")

    wakeup_error.report(workdir / f"{name}.txt", settled)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wakeup_error.WakeupError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
