"""Wake bench: power-down release to READY with settled references and a correct first read"""

import argparse

import numpy

from . import decks
from .stimulus import PERIOD_NS, Wave, rising_edge
from .waves import WaveError, crossing, level_at

PILOT_CYCLE = 9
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
SAVED = ("pd", "ready", "dout", "vr1", "vr2", "xcol.sae", "xcol.xanalog.out", "xcol.xanalog.outb",
         "xcol.trim0", "xcol.trim1", "xcol.trim2", "xcol.trim3", "vdd")

# After the first release, the column wakes; from PILOT_CYCLE, the first phase's data is written
# into row 0 and read back by a ladder of pilots, one every PILOT_SPACING cycles, from which the
# first pass sets the read width; the phases follow. The bench has no mismatch, so the width serves
# the complement as well (0.1 mV apart at tt), and each first read's differential at SAE is printed.
# Each phase prepares a cell with the first-read data and reads its complement,
# then powers down and releases, and reads the prepared cell until its window ends.
# A pulse is a second power-down, in ns after the release, and the figure is
# timed from its end; down_in_read drops PD 2.7 ns into the complement's read.
FIRST_RELEASE_NS = 5.2
UNSHIFTED = {
    "wake": (
        {"data": 1, "prepare": 10, "down": 70.2, "release": 110.2, "reads": (22, 36)},
        {"data": 0, "prepare": 37, "down": 200.2, "release": 240.2, "reads": (48, 62)},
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
    return phase["release"] + phase.get("pulse", (0.0, 0.0))[1]


def deck(scenario="wake"):
    phases = SCENARIOS[scenario]
    power_down = decks.first_power_down(FIRST_RELEASE_NS)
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
        power_down.set(down, True).set(phase["release"], False)
        if "pulse" in phase:
            start, end = phase["pulse"]
            power_down.set(phase["release"] + start, True).set(phase["release"] + end, False)
        first, last = phase["reads"]
        select.set(phase["release"] - 1.5, True)
        write_enable.set(phase["release"] - 1.5, False)
        for cycle in range(first, last):
            rows[0].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, "wread")
        select.set(rising_edge(last) - 1.5, False)

    name = "wake" if scenario == "wake" else f"wake_{scenario}"
    lines = decks.heading(f"hatch-sense wake bench, scenario {scenario}",
                          f"python3 -m hatch_sense.wake --scenario {scenario} --write benches/{name}.sp")
    # With the column powered at the operating point, Newton's first try at ss_cold left a state from
    # which neither gmin nor source stepping converged; stepping gmin from the start converges.
    lines += [".option noopiter", ""]
    lines += ["* pilot and read word-line widths; the first pass sets the reads, and the second makes every pilot long"]
    lines += [f".param wpilot{step}={width:g}" for step, width in enumerate(LADDER)]
    lines += [f".param wread={LADDER[0]:g}"]
    lines += ["", "* bit-line differential at SAE, read by the control section", ".param dbl_mv=60", "Vtarget target 0 {dbl_mv*1e-3}", ""]
    lines += decks.supplies() + decks.controls(power_down, select, write_enable, data_in)
    lines += decks.word_lines(rows, gated=True) + decks.column()

    # run up to the last pilot's SAE, set the widths, then run the whole schedule
    saved = " ".join(f"v({node})" for node in SAVED)
    data, _, cycles = pilots(phases)
    lines += [".control", f"save {saved} v(target)", f"tran 100p {rising_edge(cycles[-1]) + 3.5:.1f}n"]
    lines += decks.width_search([("wake", cycles, LADDER, data, "wread")])
    lines += [f"alterparam wpilot{step} = {LADDER[0]:g}" for step in range(1, len(LADDER))]
    lines += ["reset", f"tran 100p {stop_ns(phases):.1f}n", "set wr_singlescale", "set wr_vecnames", f"wrdata wake.txt {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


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


def release_to_ready(table, vdd, phase):
    """Time from PD falling to READY, settled references and the first read resolved correctly, in ns.

    Also returns READY alone, the trim code at the first read, and the differential that read had at SAE.
    """
    time = table["time"]
    start = (measured_release(phase) - 1.0) * 1e-9
    stop = start + WINDOW_NS * 1e-9
    release = crossing(time, table["v(pd)"], vdd / 2, start, stop, rising=False)
    ready = crossing(time, table["v(ready)"], vdd / 2, release, stop, rising=True)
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
    sensed = 1e3 * (differential if phase["data"] else -differential)
    return 1e9 * (max(ready, settled, resolved) - release), 1e9 * (ready - release), (high or [0])[0], sensed


def analyse(phases):
    def figures(table, vdd):
        results = [release_to_ready(table, vdd, phase) for phase in phases]
        for phase, (total, ready, code, sensed) in zip(phases, results):
            print(f"wake: stored {phase['data']}: READY after {ready:.2f} ns, all done after {total:.2f} ns, trim code {code}, "
                  f"first read {sensed:.1f} mV at SAE")
        return {"release_to_ready_ns": max(result[0] for result in results), "ready_ns": max(result[1] for result in results),
                "trim_code": results[-1][2], "first_dbl_min_mv": min(result[3] for result in results),
                "first_dbl_max_mv": max(result[3] for result in results)}

    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scenario", choices=sorted(SCENARIOS), default="wake")
    scenario = parser.parse_known_args()[0].scenario
    decks.command_line("wake", lambda: deck(scenario), "wake.txt", [f"v({node})" for node in SAVED], analyse(SCENARIOS[scenario]))


if __name__ == "__main__":
    main()
