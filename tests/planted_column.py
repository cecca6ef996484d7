"""Residual offset of a planted amplifier, searched in the woken column"""

import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hatch_sense import decks  # noqa: E402
from hatch_sense.session import Session, SimulationError, values  # noqa: E402
from hatch_sense.stimulus import EDGE, Wave, rising_edge  # noqa: E402

RELEASE_NS = 5.2
FIRST_READ_CYCLE = 7
READS = 8
ROUNDS = 2
WORD_LINE_DELAY_NS = decks.WORD_LINE_DELAY_NS
SAE_START = 0.1
SENSE_CHECK_NS = 1.2
OVERLAP_MV = 0.5
# The row driver needs about 40 ps before the cell draws current, so short pulses are spaced closely.
FIRST_WIDTHS_PS = (48, 56, 66, 85)
SAVED = ("v(xcol.sae)", "v(xcol.xanalog.bl)", "v(xcol.xanalog.blb)", "v(dout)", "v(ready)",
         "v(xcol.trim0)", "v(xcol.trim1)", "v(xcol.trim2)", "v(xcol.trim3)")


def edge(read):
    return rising_edge(FIRST_READ_CYCLE + read)


def stop_ns():
    return edge(READS) + 0.5


def word_line(row, stored):
    """Row 0 holds a 1 and row 1 a 0; read k pulses the row whose data gives the sign asked for."""
    points = ["0 0"]
    for read in range(READS):
        start = (edge(read) + WORD_LINE_DELAY_NS) * 1e-9
        level = f"{{s{read}*vdda}}" if stored else f"{{(1-s{read})*vdda}}"
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {level}", f"{{{start + EDGE:.6e}+w{read}}} {level}",
                   f"{{{start + 2 * EDGE:.6e}+w{read}}} 0"]
    return [f"Vwl{row} wlp{row} 0 pwl({' '.join(points)})", f"Rwl{row} wlp{row} wla{row} 200",
            f"Xwl{row} wl{row} wla{row} ready vdda vss sg13g2_and2_1"]


def deck(header, cells, stdcells):
    """The whole column with the sequencer, woken once, then eight reads whose widths are parameters."""
    lines = [f"* planted offset in the woken column", f".include {header}", f".include {cells}", f".include {stdcells}"]
    lines += [f".include {ROOT / path.removeprefix('../')}" for path in decks.INCLUDES if "hs_core" not in path]
    lines += [".param fclk_mhz=200"]
    lines += ["", "* read widths and rows, set by the search"]
    lines += [f".param w{read}=300p s{read}=1" for read in range(READS)]
    select = Wave().set(edge(0) - 1.5, True).set(edge(READS) - 1.5, False)

    # Take the operating point in power-down: started powered, as the column decks are, ngspice
    # found none for XMN2 widened by 2 percent.
    lines += [""] + decks.supplies() + decks.controls(Wave(start=True).set(RELEASE_NS, False), select, Wave(), Wave())
    lines += ["* word lines through the row drivers, enabled by READY"] + word_line(0, True) + word_line(1, False)
    lines += [f"Vwl{row} wl{row} 0 0" for row in range(2, decks.ROWS)] + [""]
    lines += decks.column()
    lines += ["* stored data", ".ic v(xcol.xanalog.xarray.xc0.q)={vdda} v(xcol.xanalog.xarray.xc0.qb)=0",
              ".ic v(xcol.xanalog.xarray.xc1.q)=0 v(xcol.xanalog.xarray.xc1.qb)={vdda}", ".end", ""]
    return "\n".join(lines)


class Column:
    def __init__(self, path, vdd):
        self.session, self.vdd = Session(path, path.with_suffix(".log")), vdd
        self.session.command("save " + " ".join(SAVED))

        # Run the column as the column decks do; the residual is bracketed to about 0.2 mV, well above their error.
        self.session.command("option reltol=1e-3 trtol=3 rshunt=1e13")

    def reads(self, widths, rows):
        """One wake and eight reads; (differential at SAE in mV, value read) for each, and the trim bits."""
        for read, (width, row) in enumerate(zip(widths, rows)):
            self.session.command(f"alterparam w{read} = {width:.4e}")
            self.session.command(f"alterparam s{read} = {1 if row == 0 else 0}")
        self.session.command("reset")
        self.session.command(f"tran 100p {stop_ns():.2f}n")
        self.session.command("let differential = v(xcol.xanalog.bl) - v(xcol.xanalog.blb)")
        found = self.session.run(f"meas tran ready_at find v(ready) at={edge(0) - 0.1:.3f}n",
                                 *[f"meas tran trim{bit} find v(xcol.trim{bit}) at={stop_ns() - 0.1:.3f}n" for bit in range(4)])
        if found.get("ready_at", 0.0) < self.vdd / 2:
            raise SimulationError("READY is not high before the first read")
        results = []
        for read in range(READS):
            start = edge(read)
            sense = self.session.run(f"meas tran sense when v(xcol.sae)={SAE_START * self.vdd:.4f} rise=1 "
                                     f"from={start:.3f}n to={start + 5:.3f}n")["sense"]
            picked = self.session.run(f"meas tran differential_at find differential at={sense:.6e}",
                                      f"meas tran dout_at find v(dout) at={sense + SENSE_CHECK_NS * 1e-9:.6e}")
            results.append((1e3 * picked["differential_at"], int(picked["dout_at"] > self.vdd / 2)))
        code = [bit for bit in range(4) if found[f"trim{bit}"] > self.vdd / 2]
        return results, code


def widths_for(targets, pairs):
    """Word-line widths and rows for signed targets, interpolated over the measured (width, differential) pairs of each row."""
    widths, rows = [], []
    for target in targets:
        row = 0 if target > 0 else 1
        seen = sorted((abs(differential), width) for width, differential, used in pairs if used == row)
        below = [pair for pair in seen if pair[0] <= abs(target)]
        above = [pair for pair in seen if pair[0] > abs(target)]
        if below and above:
            (d1, w1), (d2, w2) = below[-1], above[0]
        else:
            (d1, w1), (d2, w2) = (seen[:2] if not below else seen[-2:])
        slope = (w2 - w1) / (d2 - d1) if d2 > d1 else 0.0
        widths.append(min(max(w1 + (abs(target) - d1) * slope, 0.0), FIRST_WIDTHS_PS[-1] * 2e-12))
        rows.append(row)
    return widths, rows


def search(column):
    """Narrow the residual offset over two rounds of eight reads; it lies between the last 0 read and the first 1 read."""
    pairs, low, high, code = [], None, None, None
    for round_number in range(ROUNDS):
        if round_number == 0:
            widths = [width * 1e-12 for width in FIRST_WIDTHS_PS[::-1] + FIRST_WIDTHS_PS]
            rows = [1] * len(FIRST_WIDTHS_PS) + [0] * len(FIRST_WIDTHS_PS)
        else:
            widths, rows = widths_for(targets, pairs)
        results, code_now = column.reads(widths, rows)
        if code is not None and code_now != code:
            raise SimulationError(f"the wake left code {code_now}, earlier {code}")
        code = code_now
        pairs += [(width, differential, row) for width, (differential, _), row in zip(widths, results, rows)]
        ordered = sorted(results)
        print(f"round {round_number + 1}: " + ", ".join(f"{d:+.2f}->{value}" for d, value in ordered), flush=True)
        zeros = [d for d, value in ordered if value == 0] + ([low] if low is not None else [])
        ones = [d for d, value in ordered if value == 1] + ([high] if high is not None else [])
        if not zeros or not ones:
            raise SimulationError("the residual offset lies outside the differentials read")
        low, high = max(zeros), min(ones)

        # Decisions within a few tenths of a millivolt of the offset can come out either way.
        if low > high:
            if low - high > OVERLAP_MV:
                raise SimulationError(f"reads of 0 up to {low:+.2f} mV and of 1 from {high:+.2f} mV")
            low, high = high, low
        step = (high - low) / (READS + 1)
        targets = [low + step * (index + 1) for index in range(READS)]
    return 0.5 * (low + high), 0.5 * (high - low), code


def main():
    folder = pathlib.Path(sys.argv[1]).resolve()
    stdcells = sys.argv[2]
    path = folder / "planted_column.sp"
    path.write_text(deck(folder / "header.spice", folder / "column_cells.spice", stdcells))
    try:
        residual, uncertainty, code = search(Column(path, 1.2))
    except SimulationError as error:
        sys.exit(f"planted column: {error}")
    print(json.dumps({"residual_mv": residual, "uncertainty_mv": uncertainty, "code": code}))


if __name__ == "__main__":
    main()
