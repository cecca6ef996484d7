"""Power bench: supply power while reading alternating data at 200 MHz"""

import numpy

from . import decks
from .stimulus import Wave, rising_edge
from .waves import WaveError, level_at

RELEASE_NS = 5.2
WRITES = ((10, 0, 0), (11, 1, 1))
READS = (12, 42)
WINDOW = (16, 36)
READ_WIDTH = "100e-12"
WRITE_WIDTH = "1.6e-9"
WORD_LINE_DELAY_NS = decks.WORD_LINE_DELAY_NS
SAVED = ("v(vdd)", "v(vdda)", "i(vdd)", "i(vdda)", "i(vseq)", "v(ready)", "v(dout)", "v(vddp)")


def deck():
    power_down = decks.first_power_down(RELEASE_NS)
    select, write_enable, data_in = Wave(), Wave(), Wave()
    rows = [Wave(high="{vdda}") for _ in range(decks.ROWS)]
    for cycle, row, data in WRITES:
        setup = rising_edge(cycle) - 1.5
        select.set(setup, True)
        write_enable.set(setup, True)
        data_in.set(setup, bool(data))
        rows[row].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, WRITE_WIDTH)
    write_enable.set(rising_edge(READS[0]) - 1.5, False)
    for cycle in range(*READS):
        rows[cycle % 2].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, READ_WIDTH)
    select.set(rising_edge(READS[1]) - 1.5, False)

    ports = " ".join(f"wl{row}" for row in range(decks.ROWS))
    lines = decks.heading("hatch-sense power bench, alternating reads at 200 MHz", "python3 -m hatch_sense.power --write benches/power.sp")
    lines += decks.supplies() + decks.controls(power_down, select, write_enable, data_in) + decks.word_lines(rows)
    lines += ["* column blocks, with the sequencer's supply metered",
              f"Xanalog vdd vdda vss pd din {ports} dout done pgood preb eqb sae wen trim0 trim1 trim2 trim3 vr1 vr2 vf vs vddp hs_analog",
              "Vseq vddp vddl 0",
              "Xseq clk pd pgood cs we dout done tm tsae ten tside tstep preb eqb sae wen trim0 trim1 trim2 trim3 ready vddl vss hs_seq", ""]
    lines += decks.loads()
    stop = rising_edge(READS[1]) + 1.0
    lines += [".control", "save " + " ".join(SAVED), f"tran 100p {stop:.1f}n", "set wr_singlescale", "set wr_vecnames",
              "wrdata power.txt " + " ".join(SAVED), ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(table, vdd):
    """Average power in uW over the window, total and the sequencer's, after checking that every read toggled DOUT."""
    time = table["time"]
    start, stop = rising_edge(WINDOW[0]) * 1e-9, rising_edge(WINDOW[1]) * 1e-9
    if level_at(time, table["v(ready)"], start) < vdd / 2:
        raise WaveError("READY is low when the power window opens")
    for cycle in range(*WINDOW):
        expected = cycle % 2
        value = level_at(time, table["v(dout)"], (rising_edge(cycle) + 4.5) * 1e-9) > vdd / 2
        if value != bool(expected):
            raise WaveError(f"the read of cycle {cycle} returned the wrong data, so the power is not that of reading")
    print(f"power: {WINDOW[1] - WINDOW[0]} read cycles averaged")
    window = (time >= start) & (time <= stop)

    def mean(values):
        return float(numpy.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))

    total = -mean(table["v(vdd)"] * table["i(vdd)"]) - mean(table["v(vdda)"] * table["i(vdda)"])
    sequencer = mean(table["v(vddp)"] * table["i(vseq)"])
    return {"active_uw": 1e6 * total, "sequencer_uw": 1e6 * sequencer, "vddp_v": mean(table["v(vddp)"])}


def main():
    decks.command_line("power", deck, "power.txt", SAVED, analyse)


if __name__ == "__main__":
    main()
