#!/usr/bin/env python3
"""Datasheet plots from a finished signoff run"""

import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

from hatch_sense.waves import read_table  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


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


def offset_histogram(run, corner, output):
    data = offsets(run, corner)
    bins = numpy.linspace(-20, 20, 41)
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    for column, label in ((0, "uncalibrated"), (1, "calibrated")):
        sigma = numpy.std(data[:, column], ddof=1)
        axis.hist(data[:, column], bins=bins, alpha=0.6, label=f"{label}, sigma {sigma:.2f} mV")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("seeds")
    axis.set_title(f"Offset over {len(data)} seeds at {corner} (extracted core, schematic periphery)")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/hatch_sense"))
    arguments = parser.parse_args()
    offset_histogram(arguments.run, "tt", HERE / "offset_tt.png")
    column_waves(arguments.run, HERE / "column_tt.png")


if __name__ == "__main__":
    main()
