#!/usr/bin/env python3
"""Results table of a sign-off run, per row and corner with its margin"""

import argparse
import csv
import json
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
NETLIST = {"layout": "extracted core", "schematic": "schematic"}
# model rows stand under the transistor row that they are compared with
BESIDE = {"offset_cal_sigma": "model_cal_sigma", "offset_cal_sigma_tt": "model_cal_sigma_tt",
          "offset_uncal_sigma_tt": "model_uncal_sigma"}


def ordered(found):
    """The rows in their configuration's order, with each row of BESIDE moved under its partner."""
    moved = set(BESIDE.values()) & set(found)
    names = []
    for name in found:
        if name in moved:
            continue
        names.append(name)
        if BESIDE.get(name) in moved:
            names.append(BESIDE[name])
    return {name: found[name] for name in names + sorted(moved - set(names))}


def source(row, netlist):
    """Where a row's figure comes from: the model, the RTL or the routed layout for rows described so, else the run's netlist."""
    about = row.get("about", "").rstrip()
    for kind, name in (("(model)", "model"), ("(RTL)", "RTL"), ("(layout)", "routed layout")):
        if about.endswith(kind):
            return name
    return NETLIST.get(netlist, netlist)


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    found = {}
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    if include:
        found |= rows(pathlib.Path(include))
    for row in data.get("spec", []):
        found[row["name"]] = row
    return found


def margin(row, value):
    """Distance to the row's bound, positive when met; None without a bound."""
    if "max" in row:
        return row["max"] - value
    if "min" in row:
        return value - row["min"]
    return None


def limit_text(row):
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "stretch" if row.get("stretch") else ""


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def table(config, values, only=None):
    """A Markdown table: one line a row, its figure at each corner, its worst margin and the netlist.

    With only, the rows are those that the given file (and what it includes) defines.
    """
    specification = ordered(rows(config))
    if only:
        kept = rows(only)
        specification = {name: row for name, row in specification.items() if name in kept}
    figures, netlists = {}, {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                value = float("nan")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(value)
            row = specification.get(record["row"], {})
            netlists.setdefault(record["row"], set()).add(source(row, record["netlist"]))
    lines = ["| Row | Unit | Limit | " + " | ".join(CORNERS) + " | Worst margin | Netlist |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for name, row in specification.items():
        if name not in figures:
            continue
        cells, margins = [], []
        for corner in CORNERS:
            found = figures[name].get(corner)
            if not found:
                cells.append("")
                continue
            worst = max(found) if "max" in row else min(found) if "min" in row else found[0]
            cells.append(number(worst) if len(found) == 1 else f"{number(min(found))} to {number(max(found))}")
            if margin(row, worst) is not None:
                margins.append(margin(row, worst))
        worst_margin = number(min(margins)) if margins and not row.get("stretch") else ""
        lines.append(f"| {name} | {row.get('unit', '')} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {worst_margin} | {', '.join(sorted(netlists[name]))} |")
    return "\n".join(lines)


def goals(config, report):
    """A Markdown table of the run's goals: figure, bound, value and margin, from its report.json."""
    bounds = {}
    for path in (pathlib.Path(tomllib.loads(config.read_text()).get("include", "")), config):
        if path.is_file():
            for goal in tomllib.loads(path.read_text()).get("goal", []):
                bounds[goal["figure"]] = goal
    found = json.loads(report.read_text())["checks"].get("goals", {}).get("figures", {})
    missing = [name for name in bounds if name not in found]
    if missing:
        sys.exit(f"results: the report has no value for the goals {', '.join(missing)}")
    lines = ["| Goal | Limit | Value | Margin |", "|---|---|---|---|"]
    for name, goal in bounds.items():
        value = found[name]["value"]
        left = margin(goal, value)
        lines.append(f"| {name} | {limit_text(goal) or 'none'} | {number(value)} | {'' if left is None else number(left)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=pathlib.Path)
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of the run")
    parser.add_argument("--only", type=pathlib.Path, help="keep the rows that this file defines")
    parser.add_argument("--goals", type=pathlib.Path, help="print the goals of this report.json instead")
    arguments = parser.parse_args()
    if not arguments.values.exists():
        sys.exit(f"results: {arguments.values} is missing")
    if arguments.goals:
        if not arguments.goals.exists():
            sys.exit(f"results: {arguments.goals} is missing")
        print(goals(arguments.config, arguments.goals))
        return
    print(table(arguments.config, arguments.values, arguments.only))


if __name__ == "__main__":
    main()
