#!/usr/bin/env python3
"""Datasheet plots from a finished signoff run"""

import argparse
import csv
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

from hatch_sense.waves import crossing, crossings, read_table  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SOURCE = "extracted core, schematic periphery"


def offsets(run, corner):
    """Uncalibrated and calibrated offsets of every seed the run left at one corner."""
    found = []
    for log in sorted((run / "spec/offset").glob(f"{corner}_sample_*/command.log")):
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        if "uncal_mv" in values and "cal_mv" in values:
            found.append((float(values["uncal_mv"]), float(values["cal_mv"])))
    if not found:
        raise SystemExit(f"no offset samples at {corner} under {run}")
    return numpy.array(found)


def values(run):
    """Each row's values in the run's spec/values.csv, by row and then by its place ('tt vin_mv=5.0')."""
    path = run / "spec/values.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return found


def per_corner(found, row):
    """A row's value at each corner, from places that start with the corner's name."""
    table = found.get(row, {})
    result = {}
    for where, value in table.items():
        result.setdefault(where.split(",")[0].split()[0], value)
    missing = [corner for corner in CORNERS if corner not in result]
    if missing:
        raise SystemExit(f"row {row} has no value at {', '.join(missing)}")
    return [result[corner] for corner in CORNERS]


def offset_histogram(run, corner, output):
    data = offsets(run, corner)
    bins = numpy.linspace(-20, 20, 41)
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    for column, label in ((0, "uncalibrated"), (1, "calibrated")):
        sigma = numpy.std(data[:, column], ddof=1)
        axis.hist(data[:, column], bins=bins, alpha=0.6, label=f"{label}, sigma {sigma:.2f} mV")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("seeds")
    axis.set_title(f"Offset over {len(data)} seeds at {corner} ({SOURCE})", fontsize=10)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def worst_corner(found):
    """The corner with the largest calibrated sigma."""
    sigma = per_corner(found, "offset_cal_sigma")
    return CORNERS[int(numpy.argmax(sigma))]


def sigma_corners(found, output):
    uncalibrated = [next(iter(found[f"offset_uncal_sigma_{corner}"].values())) for corner in CORNERS]
    calibrated = per_corner(found, "offset_cal_sigma")
    model = per_corner(found, "model_cal_sigma")
    place = numpy.arange(len(CORNERS))
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    axis.bar(place - 0.27, uncalibrated, 0.27, label="uncalibrated (transistors)")
    axis.bar(place, calibrated, 0.27, label="calibrated (transistors)")
    axis.bar(place + 0.27, model, 0.27, label="calibrated (model, 10,000 wakes)")
    axis.axhline(8, color="black", linewidth=0.8, linestyle="--", label="limit, calibrated")
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("offset sigma (mV)")
    axis.set_title(f"Offset sigma, 40 seeds a corner ({SOURCE}) and the model", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_ylim(0, 10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def delay_curve(found, output):
    table = found.get("sae_delay_curve")
    if not table:
        raise SystemExit("row sae_delay_curve has no values")
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    for corner in ("tt", "ss_cold"):
        points = sorted((float(where.split("vin_mv=")[1]), value) for where, value in table.items()
                        if where.split()[0] == corner)
        if len(points) < 2:
            raise SystemExit(f"row sae_delay_curve has {len(points)} values at {corner}")
        axis.plot(*zip(*points), marker="o", label=corner)
    axis.axhline(1.2, color="black", linewidth=0.8, linestyle="--", label="limit at 40 mV")
    axis.set_xscale("log")
    axis.set_xlabel("bit-line differential at SAE (mV)")
    axis.set_ylabel("SAE to DOUT (ns)")
    axis.set_title(f"Decision time, worse polarity ({SOURCE})", fontsize=10)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def column_waves(run, output):
    folder = next((path for path in (run / "spec/column").glob("tt_*") if "sample" not in path.name), None)
    if folder is None:
        raise SystemExit(f"no column run at tt under {run}")
    names = ("v(dout)", "v(xcol.sae)", "v(xcol.xanalog.out)", "v(xcol.xanalog.outb)")
    table = read_table(folder / "column.txt", ("time",) + names)
    window = (table["time"] > 138e-9) & (table["time"] < 163e-9)
    time = table["time"][window] * 1e9
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    # plot the latch nodes, which follow the bit lines through the pass gates until SAE
    upper.plot(time, table["v(xcol.xanalog.out)"][window], label="OUT")
    upper.plot(time, table["v(xcol.xanalog.outb)"][window], label="OUTB")
    upper.set_ylabel("V")
    upper.legend(loc="lower left")
    lower.plot(time, table["v(xcol.sae)"][window], label="SAE")
    lower.plot(time, table["v(dout)"][window], label="DOUT")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.legend(loc="upper left")
    upper.set_title("Column reads of alternating data at tt, 200 MHz (extracted core)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


WAKE_TRACES = (("v(pd)", "PD"), ("v(vddp)", "VDDP"), ("v(xcol.pgood)", "PGOOD"), ("v(clk)", "CLK"),
               ("v(ready)", "READY"), ("v(xcol.sae)", "SAE"), ("v(dout)", "DOUT"))


def wake_table(run, corner):
    folders = sorted((run / "spec/wake").glob(f"{corner}*"))
    if not folders:
        raise SystemExit(f"no wake run at {corner} under {run}")
    names = ("time", "v(vr1)", "v(vr2)", "v(vdd)", "i(vdd)") + tuple(name for name, _ in WAKE_TRACES)
    return read_table(folders[0] / "wake.txt", names)


def last_release(table):
    """The last falling edge of PD, the placed worst-phase release, and READY after it."""
    time, vdd = table["time"], table["v(vdd)"][0]
    falls = crossings(time, table["v(pd)"], vdd / 2, time[0], time[-1], rising=False)
    if not falls:
        raise SystemExit("PD never falls in the wake table")
    release = falls[-1]
    ready = crossing(time, table["v(ready)"], vdd / 2, release, time[-1], rising=True)
    return release, ready


def wake_charge(table, release, ready):
    """Charge drawn from VDD between the release and READY, in pC."""
    time = table["time"]
    window = (time >= release) & (time <= ready)
    return -1e12 * float(numpy.trapezoid(table["i(vdd)"][window], time[window]))


def wake_waves(run, corner, output):
    table = wake_table(run, corner)
    release, ready = last_release(table)
    time = table["time"]
    window = (time > release - 2e-9) & (time < ready + 12e-9)
    shown = (time[window] - release) * 1e9
    figure, axes = plot.subplots(len(WAKE_TRACES) + 1, 1, figsize=(6, 6.4), dpi=100, sharex=True)
    for axis, (name, label) in zip(axes, WAKE_TRACES):
        axis.plot(shown, table[name][window], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
    axes[-1].plot(shown, 1e3 * (table["v(vdd)"][window] - table["v(vr1)"][window]), linewidth=1, label="VDD - VR1")
    axes[-1].plot(shown, 1e3 * (table["v(vdd)"][window] - table["v(vr2)"][window]), linewidth=1, label="VDD - VR2")
    axes[-1].set_ylabel("mV", rotation=0, ha="right", va="center", fontsize=8)
    axes[-1].legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time after PD falls (ns)")
    axes[0].set_title(f"Wake at the worst release phase, {corner}: READY after {(ready - release) * 1e9:.1f} ns, "
                      f"{wake_charge(table, release, ready):.2f} pC from VDD", fontsize=9)
    figure.tight_layout(h_pad=0.1)
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/hatch_sense"))
    arguments = parser.parse_args()
    found = values(arguments.run)
    worst = worst_corner(found)
    offset_histogram(arguments.run, "tt", HERE / "offset_tt.png")
    offset_histogram(arguments.run, worst, HERE / "offset_worst.png")
    sigma_corners(found, HERE / "sigma_corners.png")
    delay_curve(found, HERE / "sae_delay.png")
    wake_waves(arguments.run, "ss_cold", HERE / "wake_ss_cold.png")
    column_waves(arguments.run, HERE / "column_tt.png")
    for corner in CORNERS:
        table = wake_table(arguments.run, corner)
        release, ready = last_release(table)
        print(f"wake charge at {corner}: {wake_charge(table, release, ready):.2f} pC in {(ready - release) * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
