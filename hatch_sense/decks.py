"""Shared parts of the whole-column decks"""

import argparse
import os
import pathlib
import sys

from .stimulus import EDGE, PERIOD_NS, Wave, rising_edge

ROWS = 16
# SAE counts as risen at a tenth of VDD: by half swing the latch already kicks back into the bit lines.
SAE_START = 0.1
SENSE_NODES = ("xcol.sae", "xcol.xanalog.out", "xcol.xanalog.outb")
# The row decoder raises a word line once PREB and EQB have released the bit lines, which takes
# 0.55 ns from the rising edge at ss_cold with the route estimates; word lines at 0.3 ns overlapped
# the precharge there, and short reads lost most of their differential.
WORD_LINE_DELAY_NS = 0.8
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


# The whole-column decks start powered and power down at POWER_DOWN_NS, as the column does between
# bursts. An operating point taken in power-down leaves every sequencer node at 0 V, and CLK then
# sits at the same 0 V after its falling edge: ngspice stopped there ('timestep too small' at CLK)
# in one run of about twenty, whatever the seed or the tolerances. Started powered, and with the
# 10 uV voltage tolerance of signoff/hatch_sense.toml, none of 78 short runs stopped; the start
# lowers the rate of these stops rather than ending their cause. PD rises 0.7 ns after the first
# clock edge: at 0.2 ns, PGOOD fell and reset the flip-flops on that edge, and one mismatch seed of
# the column stopped there ('timestep too small' at CLK, 0.71 ns).
POWER_DOWN_NS = 1.2

# Test mode holds every flop and latch of the sequencer in reset at the operating point, so the
# sequencer has one state there; it ends after PD has risen, so no reset release comes between.
# The bit cells and the output latch are bistable as well and are given their idle state.
TEST_MODE_END_NS = POWER_DOWN_NS + 0.1


def first_power_down(release_ns):
    """PD low at the operating point, high from POWER_DOWN_NS, low again at release_ns."""
    return Wave().set(POWER_DOWN_NS, True).set(release_ns, False)


def supplies():
    return ["* supplies", "Vdd vdd 0 {vdd}", "Vdda vdda 0 {vdda}", "Vss vss 0 0", ""]


def controls(power_down, select, write_enable, data_in):
    """Clock and control inputs, each through a driver resistance, and the clock's wire."""
    lines = ["* clock and controls through driver resistance",
            f"Vclk clks 0 pulse(0 {{vdd}} {rising_edge(0)}n 50p 50p {{0.5e-6/fclk_mhz-50p}} {{1e-6/fclk_mhz}})", "Rclk clks clk 200",
            "Cclk clk vss 5f",
            power_down.source("Vpd", "pds"), "Rpd pds pd 200",
            select.source("Vcs", "css"), "Rcs css cs 200",
            write_enable.source("Vwe", "wes"), "Rwe wes we 200",
            data_in.source("Vdin", "dins"), "Rdin dins din 200", "",
            "* the other test inputs off", "Vtest tests 0 0", "Rtsae tests tsae 200", "Rten tests ten 200", "Rtside tests tside 200", "Rtstep tests tstep 200", ""]
    return lines + test_mode(power_down)


def test_mode(power_down):
    """TM from the bank's test controller: held from a powered start until PD has risen, and low in a deck that starts powered down."""
    if power_down.points[0][1] == power_down.high:
        return ["* test mode off; PD holds the sequencer's reset from the start", "Rtm tests tm 200", ""]
    return ["* test mode from the bank's test controller, held until PD has risen",
            f"Vtm tms 0 pwl(0 {{vdd}} {TEST_MODE_END_NS}n {{vdd}} {TEST_MODE_END_NS + EDGE * 1e9:g}n 0)", "Rtm tms tm 200", ""]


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


def column(powered=True):
    ports = " ".join(f"wl{row}" for row in range(ROWS))
    return (["* column", f"Xcol vdd vdda vss clk pd cs we din tm tsae ten tside tstep {ports} dout ready vr1 vr2 vf vs vddp hs_col", ""]
            + loads() + start_state(powered))


# Sequencer nets that the reset holds low: every flop's and latch's output and the resets themselves.
SEQUENCER_RESET = ("phase_0", "phase_1", "wake_done", "undecided", "cal_arm", "trim_enable", "trim_step", "trim_side",
                   "fire_next", "fire", "write_next", "write", "reset_n", "cal_reset_n", "slave_reset_n", "wake_clock")


def start_state(powered=True):
    """Idle state at the operating point: every cell holding 0, the output latch holding 0 with DONE low, and the
    sequencer in reset, powered and in test mode or unpowered in power-down."""
    lines = ["* idle state at the operating point"]
    lines += [f".nodeset v(xcol.xanalog.xarray.xc{row}.q)=0 v(xcol.xanalog.xarray.xc{row}.qb)={{vdda}}" for row in range(ROWS)]
    latch = "xcol.xanalog.xlatch"
    lines += [f".nodeset v(dout)=0 v({latch}.db)={{vdd}} v({latch}.setb)={{vdd}} v({latch}.resetb)={{vdd}} v(xcol.done)=0"]
    # A powered start leaves the sequencer's outputs to Newton: with PREB, EQB, SAE and READY given as
    # well, the column at tt stopped 0.96 ns in ('timestep too small' at CLK), and without them it ran.
    if powered:
        lines += [".nodeset v(xcol.pgood)={vdd} v(vddp)={vdd}"]
    else:
        lines += [".nodeset v(xcol.pgood)=0 v(vddp)=0 v(xcol.preb)=0 v(xcol.eqb)=0 v(xcol.sae)=0 v(ready)=0"]
    lines += [".nodeset " + " ".join(f"v(xcol.xseq.{net})=0" for net in SEQUENCER_RESET), ""]
    return lines


def loads():
    """Port loads, each the next stage named in its comment; VR1, VR2, VF, VS and VDDP are probes and stay unloaded."""
    return ["* next stages",
            "Cdout dout vss 10f ; the bank's data-out register input and its wire",
            "Cready ready vss 5f ; the bank controller's READY input and its wire", ""]


NEAREST_V = 10e-3
LADDER = (400e-12, 280e-12, 200e-12, 140e-12, 90e-12, 45e-12, 15e-12, 1e-12)


def width_search(ladders):
    """Control lines that set read word-line widths from a first pass.

    Each ladder is (name, cycles, widths, data, reads): one pilot read of each width on one cell,
    from the cycles given. The differential is taken between the latch nodes OUT and OUTB, which
    follow the bit lines through the pass gates until SAE.

    When reads is a parameter name, that read is of the pilots' cell, and its width is interpolated
    between the two pilots whose differentials at SAE straddle the target.

    When reads holds (parameter, cycle, start in ns, data) of reads whose first-pass pulse was
    widths[0] long, each is of a cell of its own. What the differential gains or loses from the start
    of the word line's fall to SAE (the drift) is neither constant nor proportional to the
    differential, so the pilots measure it at the target, and a read's word line then falls where its
    own first-pass trajectory reaches the target less that drift, scaled by its slope over the pilot's.
    At ss_cold the drift peaks near the target, because the bit lines are still being released when
    the word line rises, so the ladder is dense where the slow corners cross the target.

    Beyond the ladder's ends the two end pilots are extrapolated, by at most NEAREST_V. A pilot that
    leaves too small a differential can cost the next access its cycle, so a pilot whose SAE never
    came is skipped.
    """
    lines = ["let target = v(target)[0]", "let half = target / 2", f"let onset = v(vdd)[0] * {SAE_START}",
             "let differential = v(xcol.xanalog.out) - v(xcol.xanalog.outb)"]
    for name, cycles, widths, data, reads in ladders:
        datas = list(data) if isinstance(data, (list, tuple)) else [data] * len(widths)
        quantity = "width" if isinstance(reads, str) else "drift"
        lines += [f"* pilots {name}"]
        for step, (cycle, width) in enumerate(zip(cycles, widths)):
            sign = "" if datas[step] else "-"
            edge = rising_edge(cycle)
            pilot = f"{name}p{step}"
            fall = edge + WORD_LINE_DELAY_NS + (EDGE + width) * 1e9
            lines += [f"let sense_{pilot} = -1",
                      f"meas tran sense_{pilot} when v(xcol.sae)=$&onset rise=1 from={edge:.4f}n to={edge + PERIOD_NS:.4f}n",
                      f"let size_{pilot} = 0", f"let width_{pilot} = {width:g}",
                      f"if sense_{pilot} gt 0",
                      f"meas tran cut_{pilot} find differential at={fall:.4f}n",
                      f"meas tran settled_{pilot} find differential at=$&sense_{pilot}",
                      f"let size_{pilot} = {sign}settled_{pilot}",
                      f"let drift_{pilot} = {sign}(settled_{pilot} - cut_{pilot})",
                      "end"]

        # pair of pilots that straddles the target, or the end pair within NEAREST_V of it
        last = len(widths) - 1
        pairs = [(step - 1, step, f"size_{name}p{step - 1} ge target and size_{name}p{step} lt target") for step in range(1, last + 1)]
        pairs += [(last - 1, last, f"size_{name}p{last} ge target and size_{name}p{last} lt target + {NEAREST_V}"),
                  (0, 1, f"size_{name}p0 lt target and size_{name}p0 gt target - {NEAREST_V}")]
        lines += [f"let found_{name} = 0"]
        for upper, lower, condition in pairs:
            first, second = f"{name}p{upper}", f"{name}p{lower}"
            lines += [f"if found_{name} eq 0 and sense_{first} gt 0 and sense_{second} gt 0 and {condition}",
                      f"let {quantity}_{name} = {quantity}_{first} + (target - size_{first}) * ({quantity}_{second} - {quantity}_{first})"
                      f" / (size_{second} - size_{first})",
                      f"let found_{name} = 1", "end"]
        lines += [f"if found_{name} eq 0", f"echo width search {name}: no pilots reach the target", "end"]

        if isinstance(reads, str):
            lines += [f"let width = width_{name}", "if width lt 1e-12", "let width = 1e-12", "end", f"alterparam {reads} = $&width"]
            continue

        # slopes from half the target to the target, wide enough to ride over the release's wiggles at ss_cold
        sign = "" if datas[0] else "-"
        first = rising_edge(cycles[0]) + WORD_LINE_DELAY_NS
        window = f"from={first:.4f}n to={first + (EDGE + widths[0]) * 1e9:.4f}n"
        lines += [f"meas tran below_{name} when differential={sign}$&half cross=1 {window}",
                  f"meas tran above_{name} when differential={sign}$&target cross=1 {window}",
                  f"let slope_{name} = half / (above_{name} - below_{name})"]

        for number, (parameter, cycle, start_ns, read_data) in enumerate(reads):
            read = f"{name}r{number}"
            sign = "" if read_data else "-"
            window = f"from={start_ns:.4f}n to={start_ns + (EDGE + widths[0]) * 1e9:.4f}n"
            lines += [f"meas tran below_{read} when differential={sign}$&half cross=1 {window}",
                      f"meas tran above_{read} when differential={sign}$&target cross=1 {window}",
                      f"let level = {sign}(target - drift_{name} * half / (above_{read} - below_{read}) / slope_{name})",
                      f"meas tran reach_{read} when differential=$&level cross=1 {window}",
                      f"let width = reach_{read} - {start_ns * 1e-9 + EDGE:.6e}",
                      "if width lt 1e-12", "let width = 1e-12", "end",
                      f"alterparam {parameter} = $&width"]
    return lines


def sensed(time, table, vdd, start):
    """SAE onset in the cycle from start (s) and the differential OUT less OUTB there, as the latch sees it."""
    from .waves import crossing, level_at

    sense = crossing(time, table["v(xcol.sae)"], SAE_START * vdd, start, start + PERIOD_NS * 1e-9, rising=True)
    return sense, level_at(time, table["v(xcol.xanalog.out)"], sense) - level_at(time, table["v(xcol.xanalog.outb)"], sense)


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
