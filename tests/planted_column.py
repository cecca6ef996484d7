"""Planted amplifier in the woken column"""

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hatch_sense import decks  # noqa: E402
from hatch_sense.session import Session, SimulationError  # noqa: E402
from hatch_sense.stimulus import EDGE, PERIOD_NS, Wave, rising_edge  # noqa: E402
from hatch_sense.waves import WaveError, crossings, level_at, read_table  # noqa: E402
from kit import corner  # noqa: E402

RELEASE_NS = 5.2
# The resets end at 14.0 ns at tt and at 17.4 ns at ss_cold, so READY follows the edge at 30.5 ns
# at tt and the one at 35.5 ns at ss_cold; the first access is the cycle after.
FIRST_READ_CYCLES = {"tt": 7, "ss_cold": 8}
READS = 8
ROUNDS = 2
WORD_LINE_DELAY_NS = decks.WORD_LINE_DELAY_NS
SAE_START = decks.SAE_START
OVERLAP_MV = 0.5
# The row driver needs about 40 ps before the cell draws current at tt, so short pulses are spaced
# closely. At ss_cold pulses of 90 ps left no signal and 150 ps left 9 to 11 mV.
FIRST_WIDTHS_PS = {"tt": (48, 56, 66, 85), "ss_cold": (100, 115, 130, 145)}
SAVED = ("v(xcol.sae)", "v(xcol.xanalog.bl)", "v(xcol.xanalog.blb)", "v(dout)", "v(ready)",
         "v(xcol.trim0)", "v(xcol.trim1)", "v(xcol.trim2)", "v(xcol.trim3)")
TRIMS = tuple(f"v(xcol.trim{bit})" for bit in range(4))
WAKE_SAVED = ("v(clk)", "v(xcol.sae)", "v(xcol.done)", "v(ready)") + TRIMS
TIMED_SAVED = SAVED + ("v(clk)", "v(xcol.done)", "v(xcol.xanalog.out)", "v(xcol.xanalog.outb)")
WAKE_END_NS = 1.0
# Slow reads sit this far from the located offset, in mV, in the order they are read, the closest last.
SLOW_OFFSETS_MV = (-0.8, 0.7, -0.6, 0.5, -0.5, 0.4, -0.4, 0.2)
# A decision leaves its own sign on the bit lines for the next read. At ss_cold that was 0.9 mV with
# DONE falling 0.23 ns before the next edge, 1.3 to 2.3 mV with it falling 0.16 to 0.03 ns before,
# and 3.8 mV with it falling 0.05 ns after.
RESIDUE_MV = 2.0
SLOW_NEAR_MV = 1.0
SLOW_PASSES = 3
# A width correction is capped, and two widths closer than SECANT_PS give no slope of their own.
STEP_PS = 20
SECANT_PS = 2


class Schedule:
    """Cycle times of one corner's deck: the wake, then back-to-back reads, and the first ladder of read widths."""

    def __init__(self, corner_name, reads=READS):
        self.first, self.reads, self.ladder = FIRST_READ_CYCLES[corner_name], reads, FIRST_WIDTHS_PS[corner_name]

    def edge(self, read):
        return rising_edge(self.first + read)

    def sample_ns(self, read):
        """DOUT of a read is taken at the next falling edge, before the next access's SAE.

        A read 0.3 mV from the offset at ss_cold raised DONE 1.17 ns after SAE, so DOUT taken 1.2 ns
        after SAE still showed the last read's value.
        """
        return self.edge(read + 1) + PERIOD_NS / 2

    def stop_ns(self):
        return self.sample_ns(self.reads - 1) + 0.1 if self.reads else self.edge(0) + WAKE_END_NS


def word_line(schedule, row, stored):
    """Row 0 holds a 1 and row 1 a 0; read k pulses the row whose data gives the sign asked for."""
    points = ["0 0"]
    for read in range(schedule.reads):
        start = (schedule.edge(read) + WORD_LINE_DELAY_NS) * 1e-9
        level = f"{{s{read}*vdda}}" if stored else f"{{(1-s{read})*vdda}}"
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {level}", f"{{{start + EDGE:.6e}+w{read}}} {level}",
                   f"{{{start + 2 * EDGE:.6e}+w{read}}} 0"]
    return [f"Vwl{row} wlp{row} 0 pwl({' '.join(points)})", f"Rwl{row} wlp{row} wla{row} 200",
            f"Xwl{row} wl{row} wla{row} ready vdda vss sg13g2_and2_1"]


def deck(header, cells, stdcells, schedule):
    """The whole column with the sequencer, woken once, then the reads whose widths are parameters."""
    lines = ["* planted offset in the woken column", f".include {header}", f".include {cells}", f".include {stdcells}"]
    lines += [f".include {ROOT / path.removeprefix('../')}" for path in decks.INCLUDES if "hs_core" not in path]
    lines += [".param fclk_mhz=200"]
    lines += ["", "* read widths and rows, set by the search"]
    lines += [f".param w{read}=300p s{read}=1" for read in range(schedule.reads)]
    select = Wave()
    if schedule.reads:
        select.set(schedule.edge(0) - 1.5, True).set(schedule.edge(schedule.reads) - 1.5, False)

    # Take the operating point in power-down: started powered, as the column decks are, ngspice
    # found none for XMN2 widened by 2 percent.
    lines += [""] + decks.supplies() + decks.controls(Wave(start=True).set(RELEASE_NS, False), select, Wave(), Wave())
    if schedule.reads:
        lines += ["* word lines through the row drivers, enabled by READY"] + word_line(schedule, 0, True)
        lines += word_line(schedule, 1, False)
    first_idle = 2 if schedule.reads else 0
    lines += [f"Vwl{row} wl{row} 0 0" for row in range(first_idle, decks.ROWS)] + [""]
    lines += decks.column(powered=False)
    lines += ["* stored data", ".ic v(xcol.xanalog.xarray.xc0.q)={vdda} v(xcol.xanalog.xarray.xc0.qb)=0",
              ".ic v(xcol.xanalog.xarray.xc1.q)=0 v(xcol.xanalog.xarray.xc1.qb)={vdda}", ".end", ""]
    return "\n".join(lines)


def code_at(table, vdd, at):
    return [bit for bit in range(4) if level_at(table["time"], table[TRIMS[bit]], at) > vdd / 2]


def cycle_edges(table, vdd):
    """Rising and falling CLK crossings of half the supply, in s."""
    time, clock = table["time"], table["v(clk)"]
    return crossings(time, clock, vdd / 2, time[0], time[-1], True), crossings(time, clock, vdd / 2, time[0], time[-1], False)


def wake_decisions(table, vdd):
    """SAE and DONE events of CAL1 and CAL2, located from the clock edge that READY follows, and the codes."""
    time = table["time"]
    rises, falls = cycle_edges(table, vdd)
    ready = crossings(time, table["v(ready)"], vdd / 2, time[0], time[-1], True)
    if not ready:
        raise WaveError("READY never rose")
    before = [edge for edge in rises if edge < ready[0]]
    if len(before) < 3:
        raise WaveError(f"READY rose at {ready[0] * 1e9:.2f} ns, before two whole cycles")
    if ready[0] - before[-1] > PERIOD_NS * 1e-9 / 2:
        raise WaveError(f"READY rose {(ready[0] - before[-1]) * 1e9:.2f} ns after the clock edge")
    found = {"ready_ns": ready[0] * 1e9}
    for name, (start, stop) in (("cal1", before[-3:-1]), ("cal2", before[-2:])):
        fall = min(edge for edge in falls if edge > start)
        sense = [(crossings(time, table["v(xcol.sae)"], SAE_START * vdd, start, stop, rising), rising) for rising in (True, False)]
        done = [(crossings(time, table["v(xcol.done)"], vdd / 2, start, stop, rising), rising) for rising in (True, False)]
        found[name] = {"start_ns": start * 1e9, "clock_fall_ns": (fall - start) * 1e9,
                       "sae_rises": [(at - start) * 1e9 for at in sense[0][0]], "sae_falls": [(at - start) * 1e9 for at in sense[1][0]],
                       "done_rises": [(at - start) * 1e9 for at in done[0][0]], "done_falls": [(at - start) * 1e9 for at in done[1][0]]}
    cal2 = found["cal2"]
    if cal2["sae_rises"]:
        found["code_in_cal2"] = code_at(table, vdd, cal2["start_ns"] * 1e-9 + cal2["sae_rises"][0] * 1e-9)
    found["code"] = code_at(table, vdd, time[-1])
    return found


def read_timing(table, vdd, schedule):
    """For each read: SAE rises in its low phase, its decision (DONE and the side that fell) and DOUT before the next decision."""
    time = table["time"]
    rises, falls = cycle_edges(table, vdd)
    records, senses = [], []
    for read in range(schedule.reads):
        start = min((edge for edge in rises if edge > (schedule.edge(read) - 0.5) * 1e-9), default=None)
        if start is None or start > (schedule.edge(read) + 0.5) * 1e-9:
            raise WaveError(f"no clock edge near {schedule.edge(read):.2f} ns")
        fall = min(edge for edge in falls if edge > start)
        following = min((edge for edge in rises if edge > fall), default=time[-1])
        sense = crossings(time, table["v(xcol.sae)"], SAE_START * vdd, fall, following, True)
        records.append({"sae_rises": len(sense), "sae_ns": (sense[0] - start) * 1e9 if sense else None,
                        "clock_fall_ns": (fall - start) * 1e9, "next_edge_ns": following * 1e9,
                        "done_rise_ns": None, "done_fall_ns": None, "side": None})
        senses.append(sense[0] if sense else None)

    # Each decision lies between its SAE and the next access's, and DOUT is taken just before the next SAE.
    for read, record in enumerate(records):
        later = [sense for sense in senses[read + 1:] if sense is not None]
        until = later[0] if later else time[-1]
        record["dout"] = int(level_at(time, table["v(dout)"], until) > vdd / 2)
        record["dout_at_ns"] = until * 1e9
        if senses[read] is None:
            continue
        following = record["next_edge_ns"] * 1e-9
        risen = crossings(time, table["v(xcol.done)"], vdd / 2, senses[read], until, True)
        if not risen:
            continue
        record["done_rise_ns"] = (risen[0] - following) * 1e9
        fallen = crossings(time, table["v(xcol.done)"], vdd / 2, risen[0], time[-1], False)
        record["done_fall_ns"] = (fallen[0] - following) * 1e9 if fallen else None
        out = level_at(time, table["v(xcol.xanalog.out)"], risen[0])
        outb = level_at(time, table["v(xcol.xanalog.outb)"], risen[0])
        record["side"] = "out" if out < outb else "outb"
    return records


class Column:
    def __init__(self, path, vdd, schedule, saved=SAVED):
        self.session, self.vdd, self.schedule, self.saved = Session(path, path.with_suffix(".log")), vdd, schedule, saved
        self.folder = path.parent
        self.session.command("save " + " ".join(saved))

        # Run the column as the column decks do; the residual is bracketed to about 0.2 mV, well above their error.
        self.session.command("option reltol=1e-3 trtol=3 rshunt=1e13")

    def table(self, name):
        """The saved vectors of the last run, written out and read back; a vector that is missing raises."""
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command(f"wrdata {path} " + " ".join(self.saved))
        try:
            return read_table(path, ("time",) + self.saved)
        except WaveError as error:
            raise SimulationError(str(error)) from None

    def wake(self):
        self.session.command(f"tran 100p {self.schedule.stop_ns():.2f}n")
        try:
            return wake_decisions(self.table("wake.txt"), self.vdd)
        except WaveError as error:
            raise SimulationError(str(error)) from None

    def reads(self, widths, rows, timed=False):
        """One wake and the reads; (differential at SAE in mV, value read) for each, and the trim bits."""
        schedule = self.schedule
        for read, (width, row) in enumerate(zip(widths, rows)):
            self.session.command(f"alterparam w{read} = {width:.4e}")
            self.session.command(f"alterparam s{read} = {1 if row == 0 else 0}")
        self.session.command("reset")
        self.session.command(f"tran 100p {schedule.stop_ns():.2f}n")
        self.session.command("let differential = v(xcol.xanalog.bl) - v(xcol.xanalog.blb)")
        found = self.session.run(f"meas tran ready_at find v(ready) at={schedule.edge(0) - 0.1:.3f}n",
                                 *[f"meas tran trim{bit} find v(xcol.trim{bit}) at={schedule.stop_ns() - 0.1:.3f}n" for bit in range(4)])
        if found.get("ready_at", 0.0) < self.vdd / 2:
            raise SimulationError("READY is not high before the first read")
        results = []
        for read in range(schedule.reads):
            start = schedule.edge(read)
            sense = self.session.run(f"meas tran sense when v(xcol.sae)={SAE_START * self.vdd:.4f} rise=1 "
                                     f"from={start:.3f}n to={start + 5:.3f}n")["sense"]
            picked = self.session.run(f"meas tran differential_at find differential at={sense:.6e}",
                                      f"meas tran dout_at find v(dout) at={schedule.sample_ns(read):.3f}n")
            results.append((1e3 * picked["differential_at"], int(picked["dout_at"] > self.vdd / 2)))
        code = [bit for bit in range(4) if found[f"trim{bit}"] > self.vdd / 2]
        if not timed:
            return results, code
        try:
            return results, code, read_timing(self.table("reads.txt"), self.vdd, schedule)
        except WaveError as error:
            raise SimulationError(str(error)) from None


def widths_for(targets, pairs, longest):
    """Word-line widths and rows for signed targets, interpolated over the measured (width, differential) pairs of each row.

    A row's differentials are taken with the sign of its data, so a read that the last read's residue
    carried across zero still counts on its own side.
    """
    widths, rows = [], []
    for target in targets:
        row = 0 if target > 0 else 1
        sign = 1 if row == 0 else -1
        seen = sorted((sign * differential, width) for width, differential, used in pairs if used == row)
        if len(seen) < 2:
            raise SimulationError(f"fewer than two reads of row {row} to interpolate a width for {target:+.2f} mV")
        below = [pair for pair in seen if pair[0] <= abs(target)]
        above = [pair for pair in seen if pair[0] > abs(target)]
        if below and above:
            (d1, w1), (d2, w2) = below[-1], above[0]
        else:
            (d1, w1), (d2, w2) = (seen[:2] if not below else seen[-2:])
        slope = (w2 - w1) / (d2 - d1) if d2 > d1 else 0.0
        widths.append(min(max(w1 + (abs(target) - d1) * slope, 0.0), 2 * longest))
        rows.append(row)
    return widths, rows


def bracket(results, low=None, high=None):
    """The offset lies between the largest differential read as 0 and the smallest read as 1."""
    zeros = [d for d, value in results if value == 0] + ([low] if low is not None else [])
    ones = [d for d, value in results if value == 1] + ([high] if high is not None else [])
    if not zeros or not ones:
        raise SimulationError("the residual offset lies outside the differentials read")
    low, high = max(zeros), min(ones)

    # Decisions within a few tenths of a millivolt of the offset can come out either way.
    if low > high:
        if low - high > OVERLAP_MV:
            raise SimulationError(f"reads of 0 up to {low:+.2f} mV and of 1 from {high:+.2f} mV")
        low, high = high, low
    return low, high


def search(column, enough_mv=0.0):
    """Narrow the residual offset over up to two rounds of eight reads, stopping once the half bracket is within enough_mv.

    Returns the offset, its half bracket, the code and every (width, differential, row) read.
    """
    pairs, low, high, code = [], None, None, None
    ladder = column.schedule.ladder
    for round_number in range(ROUNDS):
        if round_number == 0:
            widths = [width * 1e-12 for width in ladder[::-1] + ladder]
            rows = [1] * len(ladder) + [0] * len(ladder)
        elif (high - low) / 2 <= enough_mv:
            break
        else:
            widths, rows = widths_for(targets, pairs, ladder[-1] * 1e-12)
        results, code_now = column.reads(widths, rows)
        if code is not None and code_now != code:
            raise SimulationError(f"the wake left code {code_now}, earlier {code}")
        code = code_now
        pairs += [(width, differential, row) for width, (differential, _), row in zip(widths, results, rows)]
        ordered = sorted(results)
        print(f"round {round_number + 1}: " + ", ".join(f"{d:+.2f}->{value}" for d, value in ordered), flush=True)
        low, high = bracket(ordered, low, high)
        step = (high - low) / (READS + 1)
        targets = [low + step * (index + 1) for index in range(READS)]
    return 0.5 * (low + high), 0.5 * (high - low), code, pairs


def local_slope(pairs, row, width):
    """Signed differential per second of word-line width near one width, from the reads of one row."""
    seen = sorted((used_width, differential) for used_width, differential, used in pairs if used == row)
    sign = 1 if row == 0 else -1
    below = [pair for pair in seen if pair[0] <= width]
    above = [pair for pair in seen if pair[0] > width]
    (w1, d1), (w2, d2) = (below[-1], above[0]) if below and above else (seen[:2] if not below else seen[-2:])
    if w2 > w1 and sign * (d2 - d1) > 0:
        return (d2 - d1) / (w2 - w1)
    (w1, d1), (w2, d2) = seen[0], seen[-1]
    if not (w2 > w1 and sign * (d2 - d1) > 0):
        raise SimulationError(f"the reads of row {row} do not grow with the word-line width")
    return (d2 - d1) / (w2 - w1)


def slow_reads(column):
    """Locate the offset, then read back to back with every differential at SAE close to it.

    Every decision leaves a residue of its own sign on the bit lines for the next read, so the reads
    alternate about the offset and the first pass aims each one past the residue of the decision
    planned before it. A later pass moves only a read that missed and whose predecessor read as
    planned: any other change would move the residue that the next read starts from.
    """
    offset, uncertainty, code, pairs = search(column, enough_mv=0.5)
    low, high = offset - uncertainty, offset + uncertainty
    longest = 2 * column.schedule.ladder[-1] * 1e-12
    print(f"offset {offset:+.3f} mV (+-{uncertainty:.3f}), code {code}", flush=True)

    # aim the first pass past the residues
    targets = [offset + shift for shift in SLOW_OFFSETS_MV]
    residues = [0.0] + [RESIDUE_MV if shift > 0 else -RESIDUE_MV for shift in SLOW_OFFSETS_MV[:-1]]
    widths, rows = widths_for([target - residue for target, residue in zip(targets, residues)], pairs, longest)

    # read, then move the widths of the reads that missed
    history = [[] for _ in targets]
    for number in range(SLOW_PASSES):
        results, code_now, records = column.reads(widths, rows, timed=True)
        if code_now != code:
            raise SimulationError(f"the wake left code {code_now}, earlier {code}")
        for record, target, width, row, (differential, value) in zip(records, targets, widths, rows, results):
            record |= {"target_mv": target, "width_ps": width * 1e12, "row": row, "differential_mv": differential, "value": value}
        low, high = bracket(results, low, high)
        offset, uncertainty = 0.5 * (low + high), 0.5 * (high - low)
        near = [abs(differential - offset) <= SLOW_NEAR_MV for differential, _ in results]
        planned = [(value == 1) == (shift > 0) for (_, value), shift in zip(results, SLOW_OFFSETS_MV)]
        print(f"slow pass {number + 1}: offset {offset:+.3f} mV (+-{uncertainty:.3f}), widths and differentials "
              + ", ".join(f"{width * 1e12:.1f} ps {differential:+.2f}->{value}" for width, (differential, value) in zip(widths, results)),
              flush=True)
        if all(near) or number == SLOW_PASSES - 1:
            break
        for read, (width, (differential, _)) in enumerate(zip(widths, results)):
            history[read].append((width, differential))
            if near[read] or (read > 0 and not (near[read - 1] and planned[read - 1])):
                continue
            targets[read] = offset + SLOW_OFFSETS_MV[read]
            slope = local_slope(pairs, rows[read], width)
            if len(history[read]) > 1:
                (w1, d1), (w2, d2) = history[read][-2:]
                sign = 1 if rows[read] == 0 else -1
                if abs(w2 - w1) >= SECANT_PS * 1e-12 and sign * (d2 - d1) / (w2 - w1) > 0:
                    slope = (d2 - d1) / (w2 - w1)
            step = min(max((targets[read] - differential) / slope, -STEP_PS * 1e-12), STEP_PS * 1e-12)
            widths[read] = min(max(width + step, 0.0), longest)
    return {"offset_mv": offset, "uncertainty_mv": uncertainty, "code": code, "passes": number + 1, "reads": records}


def main():
    parser = argparse.ArgumentParser(description="planted amplifier in the woken column")
    parser.add_argument("folder", type=pathlib.Path, help="run folder with header.spice and column_cells.spice")
    parser.add_argument("stdcells", help="the kit's standard-cell SPICE")
    parser.add_argument("--corner", default="tt", choices=sorted(FIRST_READ_CYCLES), help="corner of the folder's header")
    parser.add_argument("--mode", default="residual", choices=("residual", "wake", "slow"),
                        help="search the residual offset, judge the wake alone, or read slowly near the offset")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    vdd = corner(arguments.corner)["vdd"]
    schedule = Schedule(arguments.corner, 0 if arguments.mode == "wake" else READS)
    path = folder / "planted_column.sp"
    path.write_text(deck(folder / "header.spice", folder / "column_cells.spice", arguments.stdcells, schedule))
    print(f"planted column: {arguments.mode} at {arguments.corner}, {vdd} V, run to {schedule.stop_ns():.1f} ns", flush=True)
    try:
        if arguments.mode == "wake":
            found = Column(path, vdd, schedule, WAKE_SAVED).wake()
        elif arguments.mode == "slow":
            found = slow_reads(Column(path, vdd, schedule, TIMED_SAVED))
        else:
            residual, uncertainty, code, _ = search(Column(path, vdd, schedule))
            found = {"residual_mv": residual, "uncertainty_mv": uncertainty, "code": code}
    except SimulationError as error:
        sys.exit(f"planted column: {error}")
    print(json.dumps(found))


if __name__ == "__main__":
    main()
