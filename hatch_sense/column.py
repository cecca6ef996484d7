"""Column bench: checkerboard and its inverse, written and read at 200 MHz"""

import numpy

from . import decks
from .stimulus import EDGE, PERIOD_NS, Wave, rising_edge
from .waves import WaveError, crossing, level_at

ROWS = decks.ROWS
RELEASE_NS = 10.2
FIRST_ACCESS_CYCLE = 12
WORD_LINE_DELAY_NS = 0.3
SENSE_CHECK_NS = 1.2
FIRST_WIDTH = 400e-12
# SAE counts as risen at a tenth of VDD: by half swing the latch already kicks back into the bit lines.
SAE_START = 0.1
WRITE_WIDTH = "1.6e-9"
SAVED = ("dout", "ready", "xcol.sae", "xcol.xanalog.bl", "xcol.xanalog.blb", "vddp")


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


def stop_ns():
    return rising_edge(FIRST_ACCESS_CYCLE + len(accesses())) + 1.0


def deck():
    """The column deck, typed out."""
    power_down = Wave(start=True).set(RELEASE_NS, False)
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
    select.set(rising_edge(FIRST_ACCESS_CYCLE + len(accesses())) - 1.5, False)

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
    """Set each read's word-line width from a first pass with long pulses.

    The word line's falling edge couples into the bit lines, and the differential drifts until SAE,
    by a share of the differential that stands at the fall. The first pass measures that share from
    the start of the fall to the SAE onset, and times when the differential reaches the target scaled
    back by it. The measured pass starts the fall there.
    """
    stop = f"{stop_ns():.1f}n"
    lines = [".control", "save " + " ".join(f"v({node})" for node in SAVED) + " v(target) v(vdd)", f"tran 100p {stop}",
             "let target = v(target)[0]", "let below = -target", f"let onset = v(vdd)[0] * {SAE_START}",
             "let differential = v(xcol.xanalog.bl) - v(xcol.xanalog.blb)"]
    for number, cycle, _, data in reads():
        edge = rising_edge(cycle)
        start = (edge + WORD_LINE_DELAY_NS) * 1e-9
        fall = start + EDGE + FIRST_WIDTH
        goal = "target" if data else "below"
        lines += [f"meas tran sense{number} when v(xcol.sae)=$&onset rise=1 from={edge:.4f}n to={edge + PERIOD_NS:.4f}n",
                  f"meas tran cut{number} find differential at={fall * 1e9:.4f}n",
                  f"meas tran settled{number} find differential at=$&sense{number}",
                  f"let level = {goal} * cut{number} / settled{number}",
                  f"meas tran reach{number} when differential=$&level cross=1 from={start * 1e9:.4f}n to={fall * 1e9:.4f}n",
                  f"let width = reach{number} - {start + EDGE:.6e}",
                  "if width lt 0", "let width = 0", "end",
                  f"alterparam wr{number} = $&width"]
    lines += ["reset", f"tran 100p {stop}", "set wr_singlescale", "set wr_vecnames",
              "wrdata column.txt " + " ".join(f"v({node})" for node in SAVED), ".endc"]
    return lines


def analyse(table, vdd):
    """Bit errors, the smallest and largest bit-line differential at SAE, and the lowest VDDP once active."""
    time = table["time"]
    errors, differentials = 0, []
    first = rising_edge(FIRST_ACCESS_CYCLE) * 1e-9
    if level_at(time, table["v(ready)"], first) < vdd / 2:
        errors += 1
    for _, cycle, _, expected in reads():
        start = rising_edge(cycle) * 1e-9
        try:
            sense = crossing(time, table["v(xcol.sae)"], SAE_START * vdd, start, start + PERIOD_NS * 1e-9, rising=True)
        except WaveError:
            errors += 1
            continue
        differential = level_at(time, table["v(xcol.xanalog.bl)"], sense) - level_at(time, table["v(xcol.xanalog.blb)"], sense)
        differentials.append(differential if expected else -differential)
        value = level_at(time, table["v(dout)"], sense + SENSE_CHECK_NS * 1e-9) > vdd / 2
        errors += int(value != bool(expected))
    window = time >= first
    print(f"column: {len(reads())} reads checked, {errors} failed")
    return {"bit_errors": errors, "reads": len(reads()),
            "dbl_min_mv": 1000 * min(differentials) if differentials else float("nan"),
            "dbl_max_mv": 1000 * max(differentials) if differentials else float("nan"),
            "vddp_min_v": float(numpy.min(table["v(vddp)"][window]))}


def main():
    decks.command_line("column", deck, "column.txt", [f"v({node})" for node in SAVED], analyse)


if __name__ == "__main__":
    main()
