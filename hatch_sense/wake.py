"""Wake bench: power-down release to READY with settled references and a correct first read"""

import argparse

import numpy

from . import decks
from .stimulus import EDGE, FIRST_EDGE_NS, PERIOD_NS, Wave, rising_edge
from .waves import WaveError, crossing, crossings, level_at

PILOT_CYCLE = 16
# A pilot every other cycle, deselected between, so that each starts from bit lines that a whole
# idle cycle has precharged, as the first read after a wake does: back-to-back reads of one cell
# start with the last read's residue, and a width set from them left the first read after a wake
# with 55.5 mV at ss_cold.
PILOT_SPACING = 2
WRITE_WIDTH = "1.6e-9"
WORD_LINE_DELAY_NS = decks.WORD_LINE_DELAY_NS
SENSE_CHECK_NS = 1.2
SETTLE_V = 2e-3
# The AND gate in front of each word line swallows pulses under about 50 ps, so the ladder starts there.
LADDER = (400e-12, 280e-12, 200e-12, 140e-12, 100e-12, 70e-12, 45e-12)
WINDOW_NS = 70.0
RESETS = ("xcol.xseq.reset_n", "xcol.xseq.cal_reset_n")
WAKE_CLOCK = "xcol.xseq.wake_clock"
SAVED = ("pd", "ready", "dout", "vr1", "vr2", "xcol.sae", "xcol.xanalog.out", "xcol.xanalog.outb",
         "xcol.trim0", "xcol.trim1", "xcol.trim2", "xcol.trim3", "vdd") + RESETS + (WAKE_CLOCK,)
# also written for the datasheet's wake plot and wake charge
SHOWN = ("vddp", "xcol.pgood", "clk")
CURRENTS = ("vdd",)

# RESET, WAIT, CAL1 and CAL2 each end at an edge of the gated clock, and READY follows the fourth.
WAKE_EDGES = 4
SHIFT = "wake_shift"
FIRST_SHIFT = "wake_first_shift"
PROBE_NS = 25.0
# The placed resets end 200 ps after the gated clock's edge, because their delay from PD still differs
# by up to 120 ps (sf_cold) between the first release and one that follows accesses, and that must not
# carry their end before the edge. The wake figure can therefore fall up to about 0.3 ns short of the
# exact worst phase.
MARGIN_NS = 0.2
LEAD_LIMIT_NS = 0.3

# After the first release, the column wakes; from PILOT_CYCLE, the first phase's data is written
# into row 0 and read back by a ladder of pilots, one every PILOT_SPACING cycles, from which the
# first pass sets the read width; the phases follow. The bench has no mismatch, so the width serves
# the complement as well (0.1 mV apart at tt), and each first read's differential at SAE is printed.
# Each phase prepares a cell with the first-read data and reads its complement,
# then powers down and releases, and reads the prepared cell until its window ends.
# A pulse is a second power-down, in ns after the release, and the figure is
# timed from its end; down_in_read drops PD 2.7 ns into the complement's read.
# A placed release moves by SHIFT, set by the control section, to up to one cycle before its own
# time, so that the sequencer's resets end just after an edge of its gated clock and the wake
# sequence starts a whole cycle later than it could. The delays that place it are measured on the
# first release, which a short probe run has already placed the same way: the phase of CLK during
# VDDP's ramp moved the resets' delay by up to 0.14 ns.
# The first power-down lasts as long as a phase's for the same reason: after 5 ns VDDP still stood
# at 0.5 V at ss_cold, and the resets ended 8.0 ns after the release in place of 11.4 ns.
FIRST_RELEASE_NS = 40.2
UNSHIFTED = {
    "wake": (
        {"data": 1, "prepare": 10, "down": 70.2, "release": 110.2, "reads": (22, 36)},
        {"data": 0, "prepare": 37, "down": 200.2, "release": 240.2, "reads": (48, 62)},
        {"data": 1, "prepare": 63, "down": 330.2, "release": 375.2, "reads": (74, 89), "placed": True},
    ),
    "pd_cal2": (
        {"data": 1, "prepare": 10, "down": 70.2, "release": 110.2, "pulse": (16.0, 26.0), "reads": (22, 44)},
    ),
    "pd_read": (
        {"data": 0, "prepare": 10, "down_in_read": 2.7, "release": 90.2, "reads": (18, 32)},
    ),
}


def shifted(phases):
    """The phases moved by whole cycles so that they start after the pilots."""
    cycles = PILOT_CYCLE + 1 + PILOT_SPACING * len(LADDER) - phases[0]["prepare"]
    moved = []
    for phase in phases:
        phase = dict(phase, prepare=phase["prepare"] + cycles, release=phase["release"] + cycles * PERIOD_NS,
                     reads=tuple(cycle + cycles for cycle in phase["reads"]))
        if "down" in phase:
            phase["down"] += cycles * PERIOD_NS
        moved.append(phase)
    return tuple(moved)


SCENARIOS = {name: shifted(phases) for name, phases in UNSHIFTED.items()}
PHASES = SCENARIOS["wake"]


def stop_ns(phases):
    return rising_edge(max(phase["reads"][1] for phase in phases)) + 1.0


def pilots(phases):
    """Data, write cycle and pilot cycles of the ladder."""
    return phases[0]["data"], PILOT_CYCLE, [PILOT_CYCLE + 1 + PILOT_SPACING * step for step in range(len(LADDER))]


def measured_release(phase):
    """Earliest time of the release that the figure is timed from, in ns."""
    return phase["release"] + phase.get("pulse", (0.0, 0.0))[1] - (PERIOD_NS if phase.get("placed") else 0.0)


def deck(scenario="wake"):
    phases = SCENARIOS[scenario]
    placed = [phase for phase in phases if phase.get("placed")]
    power_down = Wave().set(decks.POWER_DOWN_NS, True).set(FIRST_RELEASE_NS, False, shift=FIRST_SHIFT if placed else None)
    select, write_enable, data_in = Wave(), Wave(), Wave()
    rows = [Wave(high="{vdda}") for _ in range(decks.ROWS)]

    # pilots
    data, write, cycles = pilots(phases)
    setup = rising_edge(write) - 1.5
    select.set(setup, True)
    write_enable.set(setup, True)
    data_in.set(setup, bool(data))
    rows[0].pulse(rising_edge(write) + WORD_LINE_DELAY_NS, WRITE_WIDTH)
    write_enable.set(rising_edge(cycles[0]) - 1.5, False)
    for step, cycle in enumerate(cycles):
        select.set(rising_edge(cycle) - 1.5, True)
        rows[0].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, f"wpilot{step}")
        select.set(rising_edge(cycle + 1) - 1.5, False)

    # phases
    for phase in phases:
        data, cycle = phase["data"], phase["prepare"]
        steps = ((True, 0, data), (True, 1, 1 - data), (False, 1, 1 - data))
        for offset, (write, row, value) in enumerate(steps):
            setup = rising_edge(cycle + offset) - 1.5
            select.set(setup, True)
            write_enable.set(setup, write)
            data_in.set(setup, bool(value))
            rows[row].pulse(rising_edge(cycle + offset) + WORD_LINE_DELAY_NS, WRITE_WIDTH if write else f"{LADDER[0]:g}")
        select.set(rising_edge(cycle + len(steps)) - 1.5, False)
        down = phase.get("down", rising_edge(cycle + len(steps) - 1) + phase.get("down_in_read", 0.0))
        power_down.set(down, True).set(phase["release"], False, shift=SHIFT if phase.get("placed") else None)
        if "pulse" in phase:
            start, end = phase["pulse"]
            power_down.set(phase["release"] + start, True).set(phase["release"] + end, False)
        first, last = phase["reads"]
        select.set(measured_release(phase) - 1.5, True)
        write_enable.set(measured_release(phase) - 1.5, False)
        for cycle in range(first, last):
            rows[0].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, "wread")
        select.set(rising_edge(last) - 1.5, False)

    name = "wake" if scenario == "wake" else f"wake_{scenario}"
    lines = decks.heading(f"hatch-sense wake bench, scenario {scenario}",
                          f"python3 -m hatch_sense.wake --scenario {scenario} --write benches/{name}.sp")
    lines += ["* pilot and read word-line widths; the first pass sets the reads, and the second makes every pilot long"]
    lines += [f".param wpilot{step}={width:g}" for step, width in enumerate(LADDER)]
    lines += [f".param wread={LADDER[0]:g}"]
    if placed:
        lines += ["", "* shifts of the first and the placed release, set by the control section", f".param {FIRST_SHIFT}=0", f".param {SHIFT}=0"]
    lines += ["", "* bit-line differential at SAE, read by the control section", ".param dbl_mv=60", "Vtarget target 0 {dbl_mv*1e-3}", ""]
    lines += decks.supplies() + decks.controls(power_down, select, write_enable, data_in)
    lines += decks.word_lines(rows, gated=True) + decks.column()

    # probe the first release and move it to the worst phase
    saved = " ".join([f"v({node})" for node in SAVED + SHOWN] + [f"i({source})" for source in CURRENTS])
    lines += [".control", f"save {saved} v(pds) v(target)"]
    if placed:
        lines += [f"tran 100p {FIRST_RELEASE_NS + PROBE_NS:.1f}n"]
        lines += placement("probe", FIRST_SHIFT, FIRST_RELEASE_NS, FIRST_RELEASE_NS) + ["reset"]

    # run up to the last pilot's SAE, set the widths and place the last release, then run the whole schedule
    data, _, cycles = pilots(phases)
    lines += [f"tran 100p {rising_edge(cycles[-1]) + 3.5:.1f}n"]
    lines += decks.width_search([("wake", cycles, LADDER, data, "wread")])
    for phase in placed:
        lines += placement("place", SHIFT, FIRST_RELEASE_NS, phase["release"])
    lines += [f"alterparam wpilot{step} = {LADDER[0]:g}" for step in range(1, len(LADDER))]
    lines += ["reset", f"tran 100p {stop_ns(phases):.1f}n", "set wr_singlescale", "set wr_vecnames", f"wrdata wake.txt {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def placement(name, parameter, measured_ns, placed_ns):
    """Control lines that set a release's shift so that its resets end MARGIN_NS after an edge of the gated clock.

    The delays are those of the first release, from the source of PD falling at measured_ns or up to
    a cycle before: the reset's end, and the gated clock's delay from the CLK source at the edge
    nearest that end. The release placed is the one due at placed_ns.
    """
    period = PERIOD_NS * 1e-9
    first_edge = FIRST_EDGE_NS * 1e-9
    lead = (FIRST_EDGE_NS - placed_ns) % PERIOD_NS * 1e-9
    # PD's source and PD share a time step at some corners, so each is searched over the whole window.
    window = f"from={(measured_ns - PERIOD_NS - 1.0) * 1e-9:.6e} to={(measured_ns + 2.0) * 1e-9:.6e}"
    lines = [f"* place the release due at {placed_ns:g} ns from the first release's delays", "let middle = v(vdd)[0] / 2",
             f"meas tran {name}_source when v(pds)=$&middle fall=1 {window}",
             f"meas tran {name}_pd when v(pd)=$&middle fall=1 {window}",
             f"let window_end = {name}_pd + {PROBE_NS * 1e-9:.6e}"]
    for net in RESETS:
        lines += [f"meas tran {name}_{net.rsplit('.', 1)[1]} when v({net})=$&middle rise=1 from=$&{name}_pd to=$&window_end"]
    lines += [f"let reset_end = {name}_reset_n", f"if {name}_cal_reset_n lt reset_end", f"let reset_end = {name}_cal_reset_n", "end"]

    # gated clock's delay at the CLK edge nearest the reset's end
    lines += [f"let edge = {first_edge:.6e} + {period:.6e} * floor((reset_end - {first_edge:.6e}) / {period:.6e} + 0.5)",
              f"let high = edge + {period / 2:.6e}",
              f"meas tran {name}_clock when v({WAKE_CLOCK})=$&middle rise=1 from=$&edge to=$&high",
              f"let {name}_gate_delay = {name}_clock - edge",
              f"let {name}_reset_delay = reset_end - {name}_pd"]

    # shift that ends the reset MARGIN_NS after an edge, within the cycle before the release's own time
    lines += [f"let offset = {lead:.6e} + {name}_gate_delay + {MARGIN_NS * 1e-9:.6e} - (reset_end - {name}_source) - {EDGE / 2:.6e}",
              f"let {name}_shift = offset - {period:.6e} * ceil(offset / {period:.6e})",
              f"print {name}_reset_delay {name}_gate_delay {name}_shift",
              f"alterparam {parameter} = $&{name}_shift"]
    return lines


def settled_at(time, values, release, stop):
    """Start of the first clock cycle from which every cycle's mean stays within SETTLE_V of the last one's.

    Cycle means are compared, so the kick that each read couples onto a reference counts as steady state.
    """
    edges = [release] + [edge * 1e-9 for edge in (rising_edge(cycle) for cycle in range(int(stop * 1e9 / PERIOD_NS) + 2))
                         if release < edge * 1e-9 <= stop]
    means = []
    for start, end in zip(edges, edges[1:]):
        window = (time >= start) & (time <= end)
        if window.sum() < 2:
            raise WaveError("a clock cycle holds fewer than two waveform points")
        means.append(float(numpy.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])))
    if len(means) < 2:
        raise WaveError("the window holds fewer than two clock cycles")
    settled = len(means) - 1
    while settled > 0 and abs(means[settled - 1] - means[-1]) <= SETTLE_V:
        settled -= 1
    return edges[settled]


def reset_timing(table, vdd, release, ready):
    """End of the sequencer's resets at its flip-flops, and the gated clock's rises before and after it up to READY."""
    time = table["time"]
    end = min(crossing(time, table[f"v({net})"], vdd / 2, release, ready, rising=True) for net in RESETS)
    rises = crossings(time, table[f"v({WAKE_CLOCK})"], vdd / 2, release, ready, rising=True)
    return end, [rise for rise in rises if rise < end], [rise for rise in rises if rise > end]


def release_to_ready(table, vdd, phase):
    """Time from PD falling to READY, settled references and the first read resolved correctly, in ns.

    Also gives READY alone, the trim code at the first read, the differential that read had at SAE,
    and when the resets ended, after PD and after the gated clock's last edge.
    """
    time = table["time"]
    start = (measured_release(phase) - 1.0) * 1e-9
    stop = start + WINDOW_NS * 1e-9
    release = crossing(time, table["v(pd)"], vdd / 2, start, stop, rising=False)
    ready = crossing(time, table["v(ready)"], vdd / 2, release, stop, rising=True)

    # wake sequence from the end of the reset
    # An edge that follows the reset's end within the flops' recovery time is not taken either,
    # so one more edge than the sequence has can come before READY.
    reset, before, after = reset_timing(table, vdd, release, ready)
    if not WAKE_EDGES <= len(after) <= WAKE_EDGES + 1:
        raise WaveError(f"after the release at {release * 1e9:.2f} ns the gated clock rose {len(after)} times from the end "
                        f"of the reset to READY, not {WAKE_EDGES}")
    lead = reset - before[-1] if before else float("inf")
    if phase.get("placed") and not (lead <= LEAD_LIMIT_NS * 1e-9 and len(after) == WAKE_EDGES):
        raise WaveError(f"the placed release's resets end {lead * 1e9:.3f} ns after the gated clock's last edge, "
                        f"not within {LEAD_LIMIT_NS} ns")

    settled = max(settled_at(time, table[name], release, stop) for name in ("v(vr1)", "v(vr2)"))
    sense = crossing(time, table["v(xcol.sae)"], vdd / 2, ready, stop, rising=True)
    _, differential = decks.sensed(time, table, vdd, sense - PERIOD_NS * 0.5e-9)
    side = "v(xcol.xanalog.outb)" if phase["data"] else "v(xcol.xanalog.out)"
    resolved = crossing(time, table[side], vdd / 2, sense, sense + PERIOD_NS * 0.5e-9, rising=False)
    if (level_at(time, table["v(dout)"], sense + SENSE_CHECK_NS * 1e-9) > vdd / 2) != bool(phase["data"]):
        raise WaveError(f"the first read after the release at {release * 1e9:.1f} ns returned the wrong data")
    high = [bit + 1 for bit in range(4) if level_at(time, table[f"v(xcol.trim{bit})"], sense) > vdd / 2]
    if len(high) > 1:
        raise WaveError(f"trim bits {high} are high together after READY")
    return {"release_ns": 1e9 * release, "total_ns": 1e9 * (max(ready, settled, resolved) - release),
            "ready_ns": 1e9 * (ready - release), "code": (high or [0])[0],
            "sensed_mv": 1e3 * (differential if phase["data"] else -differential),
            "reset_ns": 1e9 * (reset - release), "lead_ps": 1e12 * lead, "gap_ns": 1e9 * (after[0] - reset)}


def first_release(table, vdd):
    """Release time of the first release, its resets' delay from PD, and the gated clock's delay at the CLK edge nearest their end."""
    time = table["time"]
    start = (FIRST_RELEASE_NS - PERIOD_NS - 1.0) * 1e-9
    release = crossing(time, table["v(pd)"], vdd / 2, start, start + (PERIOD_NS + 3.0) * 1e-9, rising=False)
    stop = release + PROBE_NS * 1e-9
    reset = min(crossing(time, table[f"v({net})"], vdd / 2, release, stop, rising=True) for net in RESETS)
    edge = rising_edge(round((reset * 1e9 - FIRST_EDGE_NS) / PERIOD_NS)) * 1e-9
    clock = crossing(time, table[f"v({WAKE_CLOCK})"], vdd / 2, edge, edge + PERIOD_NS * 0.5e-9, rising=True)
    return 1e9 * release, 1e9 * (reset - release), 1e9 * (clock - edge)


def analyse(phases):
    def figures(table, vdd):
        if any(phase.get("placed") for phase in phases):
            release, delay, gate = first_release(table, vdd)
            print(f"wake: first release at {release:.2f} ns, which placed the last: resets end {delay:.3f} ns after PD, "
                  f"gated clock {1e3 * gate:.0f} ps after the CLK edge nearest their end")
        results = [release_to_ready(table, vdd, phase) for phase in phases]
        for phase, result in zip(phases, results):
            placed = f"{result['lead_ps']:.0f} ps after the gated clock's edge and " if phase.get("placed") else ""
            print(f"wake: {'placed ' if phase.get('placed') else ''}release at {result['release_ns']:.2f} ns, stored {phase['data']}: "
                  f"resets end {result['reset_ns']:.3f} ns after PD, {placed}{result['gap_ns']:.3f} ns before its next edge, "
                  f"READY after {result['ready_ns']:.2f} ns, all done after {result['total_ns']:.2f} ns, "
                  f"trim code {result['code']}, first read {result['sensed_mv']:.1f} mV at SAE")
        found = {"release_to_ready_ns": max(result["total_ns"] for result in results),
                 "ready_ns": max(result["ready_ns"] for result in results), "trim_code": results[-1]["code"],
                 "first_dbl_min_mv": min(result["sensed_mv"] for result in results),
                 "first_dbl_max_mv": max(result["sensed_mv"] for result in results)}
        for phase, result in zip(phases, results):
            if phase.get("placed"):
                found |= {"placed_release_to_ready_ns": result["total_ns"], "placed_reset_lead_ps": result["lead_ps"]}
        return found

    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scenario", choices=sorted(SCENARIOS), default="wake")
    scenario = parser.parse_known_args()[0].scenario
    decks.command_line("wake", lambda: deck(scenario), "wake.txt", [f"v({node})" for node in SAVED], analyse(SCENARIOS[scenario]))


if __name__ == "__main__":
    main()
