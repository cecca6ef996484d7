#!/usr/bin/env python3
"""Block benches at the crossings of process, supply, temperature and passives"""

import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = pathlib.Path("build/crossings/crossings.toml")
REPORT = pathlib.Path("doc/crossings.md")
RESULTS = pathlib.Path("build/crossings/results.json")
LOCKED = {("ss", 1.08, -40, "wcs"): "ss_cold", ("ff", 1.32, 85, "bcs"): "ff_hot",
          ("sf", 1.08, -40, None): "sf_cold", ("fs", 1.32, 85, None): "fs_hot"}
OWN_PASSIVES = {"ss": "wcs", "ff": "bcs", "sf": None, "fs": None}
OTHER_PASSIVES = {"ss": "bcs", "ff": "wcs"}
# shortest first, so that a short session still covers every block
BENCHES = ("sa_delay", "steps", "leak", "wake", "column")
# run only when asked: the offset bench with its 40 mismatch seeds, on every core, where a step is to be
# compared with that crossing's own uncalibrated sigma
SAMPLED = ("offset",)


def corners():
    """Every process at both supply ends and both temperature ends, ss and ff also with the other passives."""
    found = []
    for process in ("ss", "ff", "sf", "fs"):
        passives = [OWN_PASSIVES[process]] + ([OTHER_PASSIVES[process]] if process in OTHER_PASSIVES else [])
        for passive in passives:
            for vdd in (1.08, 1.32):
                for temp in (-40, 85):
                    if (process, vdd, temp, passive) in LOCKED:
                        continue
                    name = f"{process}_{'low' if vdd < 1.2 else 'high'}_{'cold' if temp < 0 else 'hot'}"
                    name += f"_{passive}" if passive else ""
                    found.append((name, process, vdd, temp, passive))
    return found


def config_text():
    lines = ["# Crossing corners, typed out by tools/crossings.py; not a sign-off configuration",
             'include = "signoff/hatch_sense.toml"', 'name = "crossings"', ""]
    for name, process, vdd, temp, passive in corners():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passive:
            lines += [f'res = "{passive}"', f'cap = "{passive}"', f'hbt = "{passive}"']
        lines += [f"params = {{vdda = {vdd}}}", ""]
    return "\n".join(lines)


def run(job):
    """One bench at one corner in a run folder of its own; signoff's own row lines are kept as printed."""
    bench, corner = job
    options = ["-j", str(os.cpu_count())] if bench in SAMPLED else ["--samples", "0", "-j", "1"]
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, *options,
               "--out", f"build/crossings/runs/{bench}-{corner}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line.strip() for line in done.stdout.splitlines() if line.startswith("row ")]
    if done.returncode != 0 or not lines:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        lines.append(f"did not run to its rows (exit {done.returncode}): " + " / ".join(tail))
    return bench, corner, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES + SAMPLED)
    parser.add_argument("--corners", nargs="+", help="only these crossing corners")
    arguments = parser.parse_args()

    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(config_text())
    names = [corner[0] for corner in corners()]
    chosen = [name for name in names if not arguments.corners or name in arguments.corners]
    jobs = [(bench, name) for bench in arguments.benches for name in chosen]
    print(f"crossings: {len(jobs)} runs of {', '.join(arguments.benches)} at {len(chosen)} corners", flush=True)

    # Keep earlier runs' results, so that a bench can be run at some corners later
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout
    revision += "+" if dirty.strip() else ""
    stored = json.loads((ROOT / RESULTS).read_text()) if (ROOT / RESULTS).exists() else {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            bench, corner, lines = future.result()
            stamp = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
            stored[f"{bench} {corner}"] = {"lines": lines, "revision": revision, "ended": stamp}
            (ROOT / RESULTS).write_text(json.dumps(stored, indent=1))
            print(f"crossings: {bench} at {corner}: " + "; ".join(lines), flush=True)

    report = ["# Crossings", "",
              "Typed out by `make crossings` (tools/crossings.py) from `signoff sim` runs, one bench at one corner each, "
              "with the sign-off configuration's netlists: the extracted core and the other blocks' schematics. "
              "Each line gives the revision that ran (+ for uncommitted changes), when the run ended, and signoff's own "
              "row lines as printed. Rows with mismatch samples are left out (--samples 0), except in the offset section, "
              "which runs the offset bench with its 40 seeds where it was asked for.", "",
              "| Corner | Process | VDD (V) | Temp (C) | Passives |", "|---|---|---|---|---|"]
    report += [f"| {name} | {process} | {vdd} | {temp} | {passive or 'typical'} |" for name, process, vdd, temp, passive in corners()]
    for bench in BENCHES + SAMPLED:
        report += ["", f"## {bench}", ""]
        for name in names:
            found = stored.get(f"{bench} {name}")
            if not found:
                report.append(f"- {name}: not run")
                continue
            for line in found["lines"]:
                report.append(f"- {name} ({found['revision']}, {found['ended']}): {line}")
    (ROOT / REPORT).write_text("\n".join(report) + "\n")
    print(f"crossings: wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main())
