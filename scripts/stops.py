#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "eggdoc.toml"
sys.path.insert(0, str(ROOT / "benches"))

import wakeup_error  # noqa: E402

# the sequencer as the kit's transistor cells, and as its logic view in icarus
BENCHES = {"cells": ROOT / "benches" / "wakeup_cells.sp", "logic": ROOT / "benches" / "wakeup.sp"}
REFERENCE_DECK = ROOT / "benches" / "wakeup_reference.sp"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
MOST_JOBS = 3
PERIOD_NS = 50.0
FIRST_EDGE_NS = 500.0
TIMEOUT_S = 1800

# breakpoints every 0.1 ns from 0.05 ns before each clock edge to 1.55 ns after it, as in the powerdown
# deck. The pulses drive only their own resistors, and their corners sit off the clock's own, because
# a breakpoint on another source's corner can be lost.
BREAK_OFFSETS_NS = [-0.05, 0.35, 0.75, 1.15]

SUPPLY_RAMPS = {
    r"(?m)^vavdd avdd 0 pwl\(0 0 \S+ \{vdd\}\)$": "vavdd avdd 0 {vdd}",
    r"(?m)^vdvdd dvdd 0 pwl\(0 0 \S+ \{dvdd\}\)$": "vdvdd dvdd 0 {dvdd}",
    r"(?m)^vpd pdsrc 0 pwl\(0 0 \S+ \{dvdd\} ": "vpd pdsrc 0 pwl(0 {dvdd} ",
}

REFERENCE = {
    r"(?m)^(vavdd2|vpd2|ven2|vfast2|xrsp2|xrsn2|xref|xrload2|xclp2|xcln2) .*$": "",
}

REMEDIES = {
    "none": {"about": "the bench as it stands"},
    "edges": {"about": "breakpoints every 0.1 ns through each clock edge", "edges": True},
    "settled": {"about": "supplies at full value from the start, pd high", "replace": SUPPLY_RAMPS},
    "alone": {"about": "the settled reference instance left out", "replace": REFERENCE},
    "combined": {
        "about": "reference left out, supplies settled, breakpoints through each clock edge",
        "replace": {**REFERENCE, **SUPPLY_RAMPS},
        "edges": True,
    },
    "trtol": {"about": "trtol=1, as ngspice sets it for a deck with xspice devices", "options": "trtol=1"},
    "logic": {"about": "the sequencer's logic view in icarus through d_cosim, the wakeup bench", "bench": "logic"},
}

OUTCOMES = ("pass", "stop", "fail")


def configuration(config_path=CONFIG):
    config = tomllib.loads(config_path.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, {corner["name"]: corner for corner in limits["corner"]}


def expand(path):
    return os.path.expandvars(path.replace("$PDK_ROOT", os.environ["PDK_ROOT"]))


def cell_netlists(config):
    library = config["library"]
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    paths = [ROOT / cell["netlist"] for cell in own.values() if "netlist" in cell]
    for name in library["cells"]:
        if "layout" in own.get(name, {}):
            paths.append(ROOT / "build" / "extracted" / f"{name}.spice")
        else:
            paths.append(ROOT / library["schematic"].format(cell=name))
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit("stops: missing netlist " + " ".join(missing))
    return paths


# the header follows the one that signoff writes for a run, so that the decks match its own
def header(config, corner):
    models = expand("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    options = config.get("spice", {}).get("options", "")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}".rstrip(),
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f'.include "{expand(path)}"' for path in config.get("spice", {}).get("include", [])]
    return lines


def spiceinit():
    osdi = expand("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def logic(remedy):
    return REMEDIES[remedy].get("bench") == "logic"


def inline(body, folder):
    def text(match):
        path = (folder / match.group(1)).resolve()
        return inline(path.read_text().rstrip() + "\n", path.parent)

    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", text, body).replace("$ROOT", str(ROOT))


def substitute(body, pattern, replacement, remedy):
    body, count = re.subn(pattern, replacement, body)
    if count == 0:
        raise SystemExit(f"stops: remedy {remedy} finds nothing in the bench at {pattern}")
    return body


def deck(bench_text, bench_folder, head, cells, remedy, delay_ns, until_us):
    title, body = bench_text.split("\n", 1)
    control = re.search(r"(?ms)^\.control\n(.*?)^\.endc\n", body)
    tran = control and re.search(r"(?m)^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", control.group(1))
    if not tran:
        raise SystemExit("stops: the bench has no .control block with a four-field tran line")
    body = body[: control.start()] + body[control.end():]

    clock = r"(?m)^(vclk clksrc 0 pulse\(\S+ \S+ )(\S+)( )"
    body = substitute(body, clock, rf"\g<1>{delay_ns:.3f}n\g<3>", "phase")
    for pattern, replacement in REMEDIES[remedy].get("replace", {}).items():
        body = substitute(body, pattern, replacement, remedy)
    if REMEDIES[remedy].get("edges"):
        sources = []
        for index, offset in enumerate(BREAK_OFFSETS_NS):
            sources.append(f"vbreak{index} break{index} 0 pulse(0 1 {delay_ns + offset:.3f}n 0.1n 0.1n 0.1n 25n)")
            sources.append(f"rbreak{index} break{index} 0 1k")
        body = re.sub(r"(?m)^\.end\s*\Z", "\n".join(sources) + "\n.end\n", body.rstrip() + "\n")

    if REMEDIES[remedy].get("options"):
        body = re.sub(r"(?m)^\.end\s*\Z", f".option {REMEDIES[remedy]['options']}\n.end\n", body.rstrip() + "\n")

    step, _, start, largest = tran.groups()
    commands = [".control", "save pd"]
    if logic(remedy):
        commands += ["save outp outn xdut.cancel_en xdut.cancel_fast", "set wr_singlescale", "set wr_vecnames"]
    commands += [f"tran {step} {until_us}u {start} {largest}", "let end_us = 1e6*time[length(time)-1]", "print end_us"]
    if logic(remedy):
        commands.append("wrdata wakeup.txt v(outp)-v(outn) v(pd) v(xdut.cancel_en) v(xdut.cancel_fast)")
    commands.append(".endc")
    body = re.sub(r"(?m)^\.end\s*\Z", "\n".join(commands) + "\n.end\n", body.rstrip() + "\n")
    body = inline(body, bench_folder)
    includes = [f".include {path}" for path in cells]
    return f"* {title.strip()}, {remedy}, clock at {delay_ns:.3f} ns\n" + "\n".join(head + includes) + "\n" + body


def judge(log, returncode, until_us):
    """Classify one run's log as pass, stop or fail, with a detail for the table."""
    stop = re.search(r"[Tt]imestep too small; time = ([-+.\deE]+)", log)
    if stop:
        return "stop", f"{float(stop.group(1)) * 1e6:.4f} us"
    if returncode is None:
        return "fail", "time-out"
    if returncode != 0:
        return "fail", f"ngspice exit {returncode}"
    errors = re.findall(r"(?im)^.*(?:\berror\b|mismatched xspice).*$", log)
    if errors:
        return "fail", errors[0].strip()[:120]
    end = re.search(r"(?m)^end_us\s*=\s*(\S+)\s*$", log)
    if not end:
        return "fail", "no end time in the log"
    try:
        end_us = float(end.group(1))
    except ValueError:
        return "fail", f"end time {end.group(1)} unreadable"
    if end_us < until_us * (1 - 1e-6):
        return "fail", f"ended at {end_us} us"
    return "pass", f"to {end_us:g} us"


def run(folder, text, record):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            returncode = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            returncode = None
    outcome, detail = judge((folder / "run.log").read_text(errors="replace"), returncode, record["until_us"])
    if outcome == "pass" and "settled_mv" in record:
        try:
            wave = wakeup_error.read(folder / "wakeup.txt", ["time", "output", "pd", "cancel_en", "cancel_fast"])
            _, error, settle = wakeup_error.wakeup(wave["time"], wave["output"], wave["pd"], record["settled_mv"] * 1e-3)
            record.update(error_mv=abs(error) * 1e3, wakeup_us=None if settle is None else settle * 1e6)
        except wakeup_error.WakeupError as error:
            outcome, detail = "fail", str(error)
    record.update(outcome=outcome, detail=detail, seconds=round(time.monotonic() - start))
    (folder / "outcome.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_records(out):
    records = []
    for folder in sorted(out.glob("*/*/phase*")):
        path = folder / "outcome.json"
        if not path.is_file():
            remedy, corner = folder.parent.parent.name, folder.parent.name
            records.append({"remedy": remedy, "corner": corner, "phase": int(folder.name[5:]),
                            "outcome": "fail", "detail": "no outcome, the run did not finish"})
            continue
        record = json.loads(path.read_text())
        if record.get("outcome") not in OUTCOMES:
            raise ValueError(f"{path}: outcome {record.get('outcome')!r}")
        records.append(record)
    return records


def phase_delays(phases, first=0):
    """(phase, clock delay in ns) of phases first to phases - 1, spread evenly over one period."""
    if phases < 1 or not 0 <= first < phases:
        raise ValueError(f"phases {first} to {phases - 1} is no range")
    return [(phase, FIRST_EDGE_NS + PERIOD_NS * phase / phases) for phase in range(first, phases)]


def table(records, remedies, corner_names):
    """Markdown table of stops and other failures over runs, one row per remedy."""
    lines = ["| remedy | " + " | ".join(corner_names) + " |", "|---|" + "---|" * len(corner_names)]
    for remedy in remedies:
        cells = []
        for corner in corner_names:
            mine = [record for record in records if record["remedy"] == remedy and record["corner"] == corner]
            stops = sum(record["outcome"] == "stop" for record in mine)
            fails = sum(record["outcome"] == "fail" for record in mine)
            finished = len(mine) - fails
            if not mine:
                cells.append("not run")
            elif not finished:
                cells.append(f"no result, {fails} failed")
            else:
                cells.append(f"{stops} of {finished}" + (f", {fails} failed" if fails else ""))
        lines.append(f"| {remedy} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def settled(folder, head, cells):
    """Settled output of the wakeup bench's reference sweep at one corner, in mV."""
    title, body = REFERENCE_DECK.read_text().split("\n", 1)
    includes = [f".include {path}" for path in cells]
    text = f"* {title.strip()}\n" + "\n".join(head + includes) + "\n" + inline(body, REFERENCE_DECK.parent)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise SystemExit(f"stops: the reference sweep in {folder} ended with exit {result.returncode}")
    sweep = wakeup_error.read(folder / "wakeup_reference.txt", ["offset", "output"])
    try:
        return 1e3 * wakeup_error.settled(sweep["offset"], sweep["output"])[0]
    except wakeup_error.WakeupError as error:
        raise SystemExit(f"stops: {error}")


def errors(records, corner_names):
    """Spread over the phases of the wake-up error and time of the runs that give them."""
    lines = ["| corner | runs | error, mV | wake-up, us |", "|---|---|---|---|"]
    for corner in corner_names:
        mine = [record for record in records if record["corner"] == corner and "error_mv" in record]
        if not mine:
            continue
        spread = [record["error_mv"] for record in mine]
        times = [record["wakeup_us"] for record in mine if record.get("wakeup_us") is not None]
        settle = f"{min(times):.3f} to {max(times):.3f}" if len(times) == len(mine) else "not all settled"
        lines.append(f"| {corner} | {len(mine)} | {min(spread):.3f} to {max(spread):.3f} | {settle} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="count ngspice's stops in the sequencer-included wake-up")
    parser.add_argument("--remedies", default="logic", help="any of: " + " ".join(REMEDIES))
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    parser.add_argument("--phases", type=int, default=10, help="clock phases spread evenly over one period")
    parser.add_argument("--first", type=int, default=0,
                        help="first phase to run, so that a count can go on where an ended one stopped")
    parser.add_argument("--until", type=float, default=7.0, help="end of each run, in us")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--out", default=str(ROOT / "build" / "stops"))
    parser.add_argument("--table", action="store_true", help="tabulate the runs already in --out and run none")
    args = parser.parse_args()

    remedies = args.remedies.split()
    unknown = [name for name in remedies if name not in REMEDIES]
    if unknown:
        raise SystemExit(f"stops: unknown remedy {' '.join(unknown)}, known are {' '.join(REMEDIES)}")
    config, known = configuration()
    corner_names = args.corners.split()
    for name in corner_names:
        if name not in known:
            raise SystemExit(f"stops: unknown corner {name}")
    out = Path(args.out).resolve()

    if not args.table:
        # copy the netlists once, because a sign-off run elsewhere may rewrite the extraction meanwhile
        snapshot = out / "cells"
        snapshot.mkdir(parents=True, exist_ok=True)
        cells = []
        for path in cell_netlists(config):
            copy = snapshot / path.name
            copy.write_text(path.read_text())
            cells.append(copy)
        references = {}
        if any(logic(remedy) for remedy in remedies):
            for corner in corner_names:
                references[corner] = settled(out / "reference" / corner, header(config, known[corner]), cells)
                print(f"reference  {corner:<8} settled {references[corner]:.4f} mV", flush=True)
        jobs = []
        try:
            delays = phase_delays(args.phases, args.first)
        except ValueError as error:
            raise SystemExit(f"stops: {error}")
        for phase, delay_ns in delays:
            for corner in corner_names:
                head = header(config, known[corner])
                for remedy in remedies:
                    record = {"remedy": remedy, "corner": corner, "phase": phase, "delay_ns": delay_ns,
                              "until_us": args.until}
                    bench = BENCHES[REMEDIES[remedy].get("bench", "cells")]
                    text = deck(bench.read_text(), bench.parent, head, cells, remedy, delay_ns, args.until)
                    if logic(remedy) and args.until >= 7.01:
                        record["settled_mv"] = references[corner]
                    jobs.append((out / remedy / corner / f"phase{phase:02d}", text, record))

        workers = max(1, min(args.jobs, os.cpu_count() or 1))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            for future in concurrent.futures.as_completed([pool.submit(run, *job) for job in jobs]):
                record = future.result()
                print(f"{record['remedy']:<9} {record['corner']:<8} phase {record['phase']:>2} "
                      f"{record['outcome']:<5} {record['seconds']:>5} s  {record['detail']}", flush=True)

    records = [record for record in read_records(out) if record["remedy"] in remedies]
    if not records:
        raise SystemExit(f"stops: no runs in {out}")
    text = table(records, remedies, corner_names)
    if any("error_mv" in record for record in records):
        text += "\n" + errors(records, corner_names)
    (out / "table.md").write_text(text)
    print(text, end="")
    if any(record["outcome"] == "fail" for record in records):
        sys.exit(1)


if __name__ == "__main__":
    main()
