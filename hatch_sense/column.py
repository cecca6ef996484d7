"""Column bench: checkerboard and its inverse, written and read at 200 MHz"""

import numpy

from . import decks
from .stimulus import PERIOD_NS, Wave, rising_edge
from .waves import WaveError, level_at

ROWS = decks.ROWS
RELEASE_NS = 5.2
FIRST_ACCESS_CYCLE = 8
WORD_LINE_DELAY_NS = decks.WORD_LINE_DELAY_NS
SENSE_CHECK_NS = 1.2
FIRST_WIDTH = decks.LADDER[0]
WRITE_WIDTH = "1.6e-9"
SAVED = ("dout", "ready", "vddp") + decks.SENSE_NODES


def accesses():
    """(write, row, data) for each access cycle: checkerboard, read back, inverse, read back."""
    pattern = [row % 2 for row in range(ROWS)]
    inverse = [1 - bit for bit in pattern]
    out = []
    for data in (pattern, inverse):
        out += [(True, row, data[row]) for row in range(ROWS)]
        out += [(False, row, data[row]) for row in range(ROWS)]
    return out


def reads():
    """(read index, cycle, row, expected data) of every read."""
    found = []
    for index, (write, row, data) in enumerate(accesses()):
        if not write:
            found.append((len(found), FIRST_ACCESS_CYCLE + index, row, data))
    return found


def last_cycle():
    return FIRST_ACCESS_CYCLE + len(accesses()) - 1


def stop_ns():
    return rising_edge(last_cycle()) + PERIOD_NS + 1.0


def pilot_cycles():
    """Cycles of the pilot reads that follow the last read, in the first pass only."""
    return [last_cycle() + 1 + step for step in range(len(decks.LADDER))]


def pilot_cells():
    """(row, data) of each pilot, on the last two reads' cells in turn.

    From the second pilot on, each follows a read of the other data, as every read of the
    checkerboard does. Pilots on one cell alone follow a read of their own data, and at ss_cold
    the reads set from them stood 2.5 mV short of the target.
    """
    last, before = reads()[-1], reads()[-2]
    return [(last[2], last[3]) if step % 2 == 0 else (before[2], before[3]) for step in range(len(decks.LADDER))]


def deck():
    """The column deck, typed out."""
    power_down = decks.first_power_down(RELEASE_NS)
    select, write_enable, data_in = Wave(), Wave(), Wave()
    word_lines = [Wave(high="{vdda}") for _ in range(ROWS)]
    read_number = 0
    for index, (write, row, data) in enumerate(accesses()):
        cycle = FIRST_ACCESS_CYCLE + index
        setup = rising_edge(cycle) - 1.5
        select.set(setup, True)
        write_enable.set(setup, write)
        if write:
            data_in.set(setup, bool(data))
        if write:
            word_lines[row].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, WRITE_WIDTH)
        else:
            word_lines[row].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, f"wr{read_number}")
            read_number += 1
    for (row, _), cycle, width in zip(pilot_cells(), pilot_cycles(), decks.LADDER):
        word_lines[row].pulse(rising_edge(cycle) + WORD_LINE_DELAY_NS, f"{width:g}")
    select.set(rising_edge(pilot_cycles()[-1] + 1) - 1.5, False)

    lines = decks.heading("hatch-sense column bench, checkerboard and inverse at 200 MHz",
                          "python3 -m hatch_sense.column --write benches/column.sp")
    lines += ["* read word-line widths, set per read by the first pass"]
    lines += [f".param wr{number}={FIRST_WIDTH:g}" for number in range(len(reads()))]
    lines += ["", "* bit-line differential at SAE, read by the control section", ".param dbl_mv=60", "Vtarget target 0 {dbl_mv*1e-3}"]
    lines += [""] + decks.supplies() + decks.controls(power_down, select, write_enable, data_in)
    lines += decks.word_lines(word_lines) + decks.column()
    lines += control()
    lines += [".end", ""]
    return "\n".join(lines)


def control():
    """A first pass with long read pulses and the pilots sets each read's width.

    The second pass, which stops before the pilots, is the one measured.
    """
    search = [(f"wr{number}", cycle, rising_edge(cycle) + WORD_LINE_DELAY_NS, data) for number, cycle, _, data in reads()]
    saved = " ".join(f"v({node})" for node in SAVED)
    lines = [".control", f"save {saved} v(target) v(vdd)", f"tran 100p {rising_edge(pilot_cycles()[-1]) + 3.5:.1f}n"]
    lines += decks.width_search([("column", pilot_cycles(), decks.LADDER, [data for _, data in pilot_cells()], search)])
    lines += ["reset", f"tran 100p {stop_ns():.1f}n", "set wr_singlescale", "set wr_vecnames", f"wrdata column.txt {saved}", ".endc"]
    return lines


def analyse(table, vdd):
    """Bit errors, the smallest and largest differential at SAE, and the VDDP droop once active."""
    time = table["time"]
    errors, differentials = 0, []
    first = rising_edge(FIRST_ACCESS_CYCLE) * 1e-9
    if level_at(time, table["v(ready)"], first) < vdd / 2:
        errors += 1
    for _, cycle, _, expected in reads():
        try:
            sense, differential = decks.sensed(time, table, vdd, rising_edge(cycle) * 1e-9)
        except WaveError:
            errors += 1
            continue
        differentials.append(differential if expected else -differential)
        value = level_at(time, table["v(dout)"], sense + SENSE_CHECK_NS * 1e-9) > vdd / 2
        errors += int(value != bool(expected))
    window = (time >= first) & (time <= (rising_edge(last_cycle()) + PERIOD_NS) * 1e-9)
    lowest = float(numpy.min(table["v(vddp)"][window]))
    print(f"column: {len(reads())} reads checked, {errors} failed, {len(differentials)} differentials at SAE")
    return {"bit_errors": errors, "reads": len(reads()),
            "dbl_min_mv": 1000 * min(differentials) if differentials else float("nan"),
            "dbl_max_mv": 1000 * max(differentials) if differentials else float("nan"),
            "vddp_min_v": lowest, "vddp_droop_mv": 1000 * (vdd - lowest)}


def main():
    decks.command_line("column", deck, "column.txt", [f"v({node})" for node in SAVED], analyse)


if __name__ == "__main__":
    main()
