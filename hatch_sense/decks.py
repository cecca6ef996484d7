"""Shared parts of the whole-column decks"""

import argparse
import os
import pathlib
import sys

from .stimulus import PERIOD_NS, rising_edge

ROWS = 16
INCLUDES = ("../spice/hs_col.sp", "../spice/hs_analog.sp", "../spice/hs_core.sp", "../spice/hs_array.sp",
            "../build/rtl/hs_seq.sp")


def heading(title, command):
    lines = [f"* {title}", f"* Typed out by '{command}'; edit the generator, not this file."]
    lines += [f".include {path}" for path in INCLUDES]
    return lines + ["", "* the schedule below is typed out for this clock", f".param fclk_mhz={1e3 / PERIOD_NS:g}", ""]


def check_clock():
    """The decks' edges are typed out for one clock; a row that asks for another cannot run here."""
    asked = float(os.environ.get("SIGNOFF_FCLK_MHZ", 1e3 / PERIOD_NS))
    if abs(asked - 1e3 / PERIOD_NS) > 1e-6:
        raise ValueError(f"the deck is typed out for {1e3 / PERIOD_NS:g} MHz, not {asked:g} MHz")


def supplies():
    return ["* supplies", "Vdd vdd 0 {vdd}", "Vdda vdda 0 {vdda}", "Vss vss 0 0", ""]


def controls(power_down, select, write_enable, data_in):
    """Clock and control inputs, each through a driver resistance, and the clock's wire."""
    return ["* clock and controls through driver resistance",
            f"Vclk clks 0 pulse(0 {{vdd}} {rising_edge(0)}n 50p 50p {{0.5e-6/fclk_mhz-50p}} {{1e-6/fclk_mhz}})", "Rclk clks clk 200",
            "Cclk clk vss 5f",
            power_down.source("Vpd", "pds"), "Rpd pds pd 200",
            select.source("Vcs", "css"), "Rcs css cs 200",
            write_enable.source("Vwe", "wes"), "Rwe wes we 200",
            data_in.source("Vdin", "dins"), "Rdin dins din 200", ""]


def word_lines(waves, gated=False):
    """Word-line sources; gated ones pass a bench AND gate with READY, as a row driver enabled by READY."""
    lines = ["* word lines"]
    for row, wave in enumerate(waves):
        if gated:
            lines += [wave.source(f"Vwl{row}", f"wlp{row}"), f"Rwl{row} wlp{row} wla{row} 200",
                      f"Xwl{row} wl{row} wla{row} ready vdda vss sg13g2_and2_1"]
        else:
            lines += [wave.source(f"Vwl{row}", f"wls{row}"), f"Rwl{row} wls{row} wl{row} 100"]
    return lines + [""]


def column():
    ports = " ".join(f"wl{row}" for row in range(ROWS))
    return ["* column and its loads",
            f"Xcol vdd vdda vss clk pd cs we din {ports} dout ready vr1 vr2 vf vs vddp hs_col",
            "Cdout dout vss 10f", "Cready ready vss 5f", "Cvr1 vr1 vss 60f", "Cvr2 vr2 vss 60f", ""]


def command_line(name, deck, table_file, columns, analyse):
    """Type a bench's deck out (--write FILE), or analyse the table its run wrote in $SIGNOFF_DIR and print the figures."""
    from .waves import WaveError, read_table

    parser = argparse.ArgumentParser(description=f"{name} bench")
    parser.add_argument("--write", type=pathlib.Path, help="type the deck out to this file")
    arguments, _ = parser.parse_known_args()
    if arguments.write:
        arguments.write.write_text(deck())
        print(f"typed {arguments.write}")
        return
    try:
        check_clock()
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / table_file, ("time",) + tuple(columns))
        figures = analyse(table, vdd)
    except (KeyError, ValueError, WaveError) as error:
        sys.exit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
