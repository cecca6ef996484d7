"""Sequencer through the stock OpenROAD flow, and the figures of the routed block"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
FINAL_STA = FLOW_DIR / "final_sta.tcl"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
ROUTE_METRICS = {"drc": "detailedroute__route__drc_errors",
                 "antenna_nets": "detailedroute__antenna__violating__nets"}


class ReportError(Exception):
    """A report that is missing, incomplete or not as expected."""


def parse_timing(text):
    """(setup, hold) in ns: the worst of each over the slow and fast corners.

    The report's first lines read 'slack <setup|hold> <corner> <ns>', one for each check and corner.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (setup|hold) (\S+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise ReportError(f"unreadable slack line: {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise ReportError(f"unknown corner {corner!r} in {line!r}")
        if (check, corner) in found:
            raise ReportError(f"{check} slack at {corner} given twice")
        if not math.isfinite(value):
            raise ReportError(f"{check} slack at {corner} is not a number")
        found[check, corner] = value
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in found]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    setup = min(found["setup", corner] for corner in CORNERS)
    hold = min(found["hold", corner] for corner in CORNERS)
    return setup, hold, found


def parse_route_metrics(text):
    """(DRC violations, antenna-violating nets) from the detailed route's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a JSON object")
    counts = {}
    for name, key in ROUTE_METRICS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics have no count {key} (found {value!r})")
        counts[name] = value
    return counts["drc"], counts["antenna_nets"]


def count_drc_report(text):
    """Violations listed in detailed_route's DRC report (empty when the route is clean)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def read_figures(reports, logs):
    """The three figures from a finished run's report and log folders, or ReportError."""
    timing_path = reports / "final_sta.rpt"
    metrics_path = logs / "5_2_route.json"
    drc_path = reports / "5_route_drc.rpt"
    for path in (timing_path, metrics_path, drc_path):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    setup, hold, per_corner = parse_timing(timing_path.read_text())
    drc, antenna_nets = parse_route_metrics(metrics_path.read_text())
    # The report can list markers (such as Recheck) that the count leaves out: take the larger
    drc = max(drc, count_drc_report(drc_path.read_text()))
    return {"route_violations": drc + antenna_nets, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "drc": drc, "antenna_nets": antenna_nets, "per_corner": per_corner}


def progress(message):
    print(f"flow: {message}", flush=True)


def make_command(cores, *targets):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={cores}", *targets]


def flow_env():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"  # yosys-abc hangs under a long TMPDIR
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def flow_variables(cores, names):
    """Variables as the flow's Makefile sets them from flow/config.mk."""
    result = subprocess.run(make_command(cores, *[f"print-{name}" for name in names]), cwd=WORK,
                            env=flow_env(), capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        raise RuntimeError(f"the flow's Makefile gave no {', '.join(missing) or 'variables'}:\n{result.stderr}")
    return values


def run_logged(command, log, env, label):
    """Run a command with its output appended to log; print the flow's stages as they start."""
    start = time.monotonic()
    with open(log, "a") as out:
        out.write(f"\n$ {' '.join(command)}\n")
        out.flush()
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, bufsize=1)

        def copy():
            for line in process.stdout:
                out.write(line)
                stage = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
                if stage:
                    progress(f"{time.monotonic() - start:5.0f} s  {stage.group(2)} ({stage.group(1)})")

        reader = threading.Thread(target=copy, daemon=True)
        reader.start()
        code = process.wait()
        reader.join()
    if code:
        # The log's own error lines, with '=' taken out so that none reads as a figure
        errors = [line.replace("=", ":") for line in log.read_text().splitlines()
                  if re.search(r"\b(ERROR|Error|CRITICAL)\b", line)][-10:]
        raise RuntimeError(f"{label} failed (exit {code}); see {log}\n" + "\n".join(errors))
    return time.monotonic() - start


def run(cores):
    WORK.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / name, ignore_errors=True)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    out_dir = pathlib.Path(signoff_dir) if signoff_dir else WORK
    out_dir.mkdir(parents=True, exist_ok=True)
    log = out_dir / "flow.log"
    log.write_text("")
    progress(f"hs_seq on ihp-sg13g2, {cores} threads, work in {WORK}, log in {log}")

    env = flow_env()
    variables = flow_variables(cores, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    seconds = run_logged(make_command(cores, "finish"), log, env, "the flow")
    progress(f"flow done in {seconds:.0f} s; timing the routed block at {' and '.join(CORNERS)}")

    results, reports, logs = (pathlib.Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    sta_env = dict(env, HS_RESULTS=str(results), HS_SDC=str(SDC), HS_TIMING_REPORT=str(reports / "final_sta.rpt"),
                   SLOW_LIB_FILES=variables["SLOW_LIB_FILES"], FAST_LIB_FILES=variables["FAST_LIB_FILES"])
    run_logged(["openroad", "-exit", "-no_init", "-threads", str(cores), str(FINAL_STA)], log, sta_env, "final timing")

    figures = read_figures(reports, logs)
    for name in ("final_sta.rpt", "5_route_drc.rpt", "drt_antennas.log"):
        if (reports / name).is_file() and out_dir != reports:
            shutil.copy(reports / name, out_dir / name)
    own = json.loads((logs / "6_report.json").read_text()) if (logs / "6_report.json").is_file() else {}
    if "finish__timing__setup__ws" in own:
        progress(f"the flow's own final report: worst setup {own['finish__timing__setup__ws']:.3f} ns, "
                 f"worst hold {own.get('finish__timing__hold__ws', float('nan')):.3f} ns")
    for corner in CORNERS:
        progress(f"{corner} corner: setup {figures['per_corner']['setup', corner]:.3f} ns, "
                 f"hold {figures['per_corner']['hold', corner]:.3f} ns")
    for line in (reports / "final_sta.rpt").read_text().splitlines():
        if line.startswith("recovery undecided_from_done "):
            corner, value = line.split()[2:4]
            progress(f"{corner} corner: DONE to undecided recovery slack {float(value):.3f} ns")
    progress(f"{figures['drc']} DRC violations after detailed routing, {figures['antenna_nets']} antenna nets")
    return figures


def main():
    cores = os.environ.get("NUM_CORES") or str(os.cpu_count() or 1)
    try:
        figures = run(cores)
    except (ReportError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
