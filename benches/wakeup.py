#!/usr/bin/env python3
"""Wakeup bench: the settled output from a DC sweep of eggdoc_analog, then the whole stage's wake-up
with the sequencer's logic view. They run as two ngspice processes, because Icarus starts once in a
process, and a second analysis in a deck with the logic view finds no ports."""

import os
import sys
from pathlib import Path

import wakeup_error
from decks import ROOT, BenchError, compose, ngspice, printed


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/wakeup")
    workdir.mkdir(parents=True, exist_ok=True)

    compose(ROOT / "benches/wakeup_reference.sp", workdir / "wakeup_reference.sp")
    ngspice(workdir / "wakeup_reference.sp", workdir)
    settled = wakeup_error.reference(workdir / "wakeup_reference.txt")

    compose(ROOT / "benches/wakeup.sp", workdir / "wakeup.sp")
    figures = printed(ngspice(workdir / "wakeup.sp", workdir))
    for name in ("reference_fraction", "injector_fraction", "power_mw"):
        if name not in figures:
            raise BenchError(f"the wake-up run printed no {name}")
        print(f"{name} = {figures[name]:.6g}")

    wakeup_error.report(workdir / "wakeup.txt", settled)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wakeup_error.WakeupError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
