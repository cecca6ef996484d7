"""Offset bench: bisection, the sequencer's wake and held-code bisection in one session"""

import argparse
import os
import pathlib
import sys

from .bisect import Undecided, decision, search
from .session import Session, SimulationError
from .stimulus import FIRST_EDGE_NS, PERIOD_NS
from .waves import WaveError, crossing, crossings, level_at, read_table

# Every source is DC until SAE, so the operating point is already the state at SAE, and SAE can
# rise soon after the start; a decision is read 1.4 ns after SAE, or 4 ns when it is still resolving.
SAE_AT_NS = 0.2
END_NS = SAE_AT_NS + 1.4
SLOW_END_NS = SAE_AT_NS + 4.0
# The step is left to the truncation error below this cap. Against a 20 ps cap, 50 ps changed one
# decision of 36 bisections (seeds 1 to 6 at tt, ss_cold and fs_hot) by one 0.1 mV bracket and took
# 20 percent less time; a 5 ps cap took twice as long as 20 ps and changed no decision.
MAX_STEP_PS = 50
# The search starts within the first range and widens to the next on the side where an end
# decided the wrong way: 6.4 mV holds about three quarters of the uncalibrated offsets (sigma 5.1
# to 5.4 mV) and nearly all calibrated ones (2.4 to 2.6 mV); 25.6 mV is over four sigma.
RANGES_MV = (6.4, 25.6, 100.0)
# A 0.2 mV bracket adds 0.06 mV rms to a sigma of 2 to 6 mV; the steps are differences of two
# offsets within a window a few tenths of a mV wide, so they are bisected to 0.1 mV.
RESOLUTION_MV = 0.2
STEP_RESOLUTION_MV = 0.1
CODES = ("clear", "F-M", "F-N", "S-M", "S-N")

STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = pathlib.Path(__file__).resolve().parent.parent / "build/rtl/hs_seq.sp"
LEAVES = ("hs_sa", "hs_pre")

# The calibrating run wakes the column from PD with the clock running, as the column does. PD falls
# between clock edges, and the run ends well after READY at the slowest corner's wake.
RELEASE_NS = 1.2
WAKE_END_NS = RELEASE_NS + 40.0
WAKE_STEP_PS = 50
BISECTION_SAVED = "save v(out) v(outb) v(vr1) v(vr2) v(sae) v(done)"
WAKE_SAVED = ("v(clk)", "v(sae)", "v(done)", "v(out)", "v(outb)", "v(ready)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)")

COMMON = """\
.include {header}
.include {netlist}
.include {stdcells}
.include {sequencer}

* supplies
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* bit-line inputs through 2 kOhm into 12 fF, about a bit line's
Vcm cm 0 {common}
Vdp bls cm 0
Vdn cm blbs 0
Rbl bls bl 2k
Rblb blbs blb 2k
Cbl bl vss 12f
Cblb blb vss 12f

* The core is expanded first in both circuits, so a seed draws the same core whatever follows it.
Xcore bl blb preb eqb sae vf vs out outb vddp vss hs_core
Xtrim vr1 vr2 trim0 trim1 trim2 trim3 vf vs vdd vss hs_trim
Xladder vr1 vr2 pd vdd vss hs_ladder
Xlatch out outb pgood dout done vdd vss hs_olatch
Xswitch pd vddp pgood vdd vss hs_pswitch
"""

DECK = """\
* hatch-sense offset bench, bisection circuit
""" + COMMON + """
* Each decision starts from the last one's resolved latch, from which Newton alone never reached the
* operating point before gmin stepping took over; going to gmin stepping at once took 12 percent off a
* sample and changed no offset of seeds 1 to 6 at tt, ss_cold and fs_hot.
.option noopiter

* power switch enabled through the driver resistance of the power-down input
Vpd pds 0 0
Rpd pds pd 200

* precharge, equalize and sense enable from drivers on VDDP, as the sequencer's are
Vpre pres 0 {{vdd}}
Vsae saes 0 pulse(0 {{vdd}} {sae_at}n 50p 50p 5n 10n)
Xpre_driver preb pres vddp vss sg13g2_buf_2
Xeq_driver eqb pres vddp vss sg13g2_buf_2
Xsae_driver sae saes vddp vss sg13g2_buf_2

* trim code from buffers on VDDP, as the sequencer's outputs are
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Vt3 t3s 0 0
Xbuf0 trim0 t0s vddp vss sg13g2_buf_1
Xbuf1 trim1 t1s vddp vss sg13g2_buf_1
Xbuf2 trim2 t2s vddp vss sg13g2_buf_1
Xbuf3 trim3 t3s vddp vss sg13g2_buf_1

* the sequencer's inputs, which this circuit leaves out
Cdout dout vss 10f
Cdone done vss 10f
Cpgood pgood vss 5f

* idle state of the output latch
.nodeset v(dout)=0 v(xlatch.db)={{vdd}} v(xlatch.setb)={{vdd}} v(xlatch.resetb)={{vdd}} v(done)=0
.end
"""

WAKE_DECK = """\
* hatch-sense offset bench, calibrating circuit
""" + COMMON + """
* clock, power-down and idle inputs through driver resistance
Vclk clks 0 pulse(0 {{vdd}} {first_edge}n 50p 50p {high}n {period}n)
Rclk clks clk 200
Vpd pds 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)
Rpd pds pd 200
Vidle idles 0 0
Rcs idles cs 200
Rwe idles we 200
Rtm idles tm 200
Rtsae idles tsae 200
Rten idles ten 200
Rtside idles tside 200
Rtstep idles tstep 200

* sequencer on VDDP, with the routes that the column estimates
Xseq clk pd pgood cs we dout done tm tsae ten tside tstep preb eqb sae wen trim0 trim1 trim2 trim3 ready vddp vss hs_seq
Csae_route sae vss 5.4f
Cpreb_route preb vss 5.4f
Ceqb_route eqb vss 5.4f
Cclk_route clk vss 2.7f
Cpd_route pd vss 2.7f
Cready_route ready vss 2.7f

* next stages
Cdout dout vss 10f
Cready ready vss 5f

* start in power-down, with the output latch holding 0
.nodeset v(dout)=0 v(xlatch.db)={{vdd}} v(xlatch.setb)={{vdd}} v(xlatch.resetb)={{vdd}} v(done)=0
.end
"""


def _fill(template, header, netlist, common):
    return template.format(header=header, netlist=netlist, sequencer=SEQUENCER, common=common,
                           stdcells=STDCELLS.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")),
                           sae_at=SAE_AT_NS, first_edge=FIRST_EDGE_NS, high=PERIOD_NS / 2 - 0.05, period=PERIOD_NS,
                           release=RELEASE_NS, release_end=RELEASE_NS + 0.05)


def deck_text(header, netlist):
    """The bisection circuit: core, trim, ladder, output latch and power switch, with bench drivers for SAE and the code."""
    return _fill(DECK, header, netlist, "{vdd-0.03}")


def wake_deck_text(header, netlist):
    """The calibrating circuit: the same blocks in the same order, driven by the synthesised sequencer, woken from PD."""
    return _fill(WAKE_DECK, header, netlist, "{vdd}")


def core_extracted(netlist):
    """1 when the netlist's hs_core is flat (extracted), 0 when it holds hs_pre and hs_sa; no hs_core raises."""
    inside, found, plain = False, False, False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "hs_core"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and any(word.lower() in LEAVES for word in words[1:]):
            plain = True
    if not found:
        raise SimulationError(f"{netlist} defines no hs_core")
    return 0 if plain else 1


def code_index(bits):
    """Trim code index (CODES) from the four TRIM levels; more than one bit raises."""
    set_bits = [bit for bit, high in enumerate(bits) if high]
    if len(set_bits) > 1:
        raise SimulationError(f"the wake left {len(set_bits)} trim bits set")
    return set_bits[0] + 1 if set_bits else 0


def wake_decisions(table, vdd):
    """READY's rise, and for CAL1 and CAL2 the SAE pulses, the decision (-1: OUT fell, +1: OUTB fell, 0: none
    before the falling edge that ends the window) and the time DONE rose after the cycle's rising edge."""
    time = table["time"]
    half = vdd / 2
    ready = crossing(time, table["v(ready)"], half, 0.0, time[-1], rising=True)
    edges = crossings(time, table["v(clk)"], half, 0.0, ready, rising=True)
    if len(edges) < 3:
        raise WaveError("fewer than three clock edges before READY")
    found = {"ready_ns": 1e9 * ready}
    for name, edge in (("cal1", edges[-3]), ("cal2", edges[-2])):
        fall = crossing(time, table["v(clk)"], half, edge, edge + PERIOD_NS * 1e-9, rising=False)
        pulses = crossings(time, table["v(sae)"], half, edge - 0.2e-9, edge + PERIOD_NS * 1e-9 - 0.2e-9, rising=True)
        done = crossings(time, table["v(done)"], half, edge, fall, rising=True)
        sign = 0
        if done:
            sign = 1 if level_at(time, table["v(out)"], done[0]) > level_at(time, table["v(outb)"], done[0]) else -1
        found |= {f"{name}_sae": len(pulses), name: sign, f"{name}_done_ns": 1e9 * (done[0] - edge) if done else -1.0,
                  f"{name}_sae_delay_ns": 1e9 * (pulses[0] - edge) if pulses else -1.0}
    found["code"] = code_index([level_at(time, table[f"v(trim{bit})"], time[-1]) > half for bit in range(4)])
    return found


class Bench:
    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd

        # Decisions of 0.1 mV need a tighter tolerance than the sign-off's default.
        session.command(BISECTION_SAVED)
        session.command("option reltol=1e-4")

    def set_code(self, code):
        for bit in range(4):
            level = self.vdd if code == bit + 1 else 0.0
            self.session.command(f"alter vt{bit} dc = {level}")

    def apply(self, differential_mv):
        """Bit-line sources for the next run: a differential about the read's common mode."""
        half = differential_mv * 5e-4
        self.session.command(f"alter vdp dc = {half}")
        self.session.command(f"alter vdn dc = {half}")

    def _decide(self, differential_mv, end_ns=END_NS):
        self.apply(differential_mv)
        printed = self.session.command(f"tran 5p {end_ns}n 0 {MAX_STEP_PS}p")
        printed += self.session.command(f"meas tran out_end find v(out) at={end_ns - 0.05}n")
        printed += self.session.command(f"meas tran outb_end find v(outb) at={end_ns - 0.05}n")
        return decision(printed, self.vdd)

    def _bisection_decision(self, differential_mv):
        """A decision close to the offset can still be resolving at the end; it gets a longer run."""
        try:
            return self._decide(differential_mv)
        except Undecided:
            return self._decide(differential_mv, end_ns=SLOW_END_NS)

    def offset(self, resolution=RESOLUTION_MV):
        """Input-referred offset in mV: BL minus BLB must exceed it to read 1."""
        return search(self._bisection_decision, RANGES_MV, resolution)

def wake(session, folder, header, netlist, vdd):
    """Wake the calibrating circuit from PD at 200 MHz in this session, then return to the bisection circuit.

    Each circuit draws its mismatch afresh from the header's seed as it is loaded, and both expand the core
    first, so the sequencer decides on the same core that the bisections measure.
    """
    deck = pathlib.Path(folder) / "offset_wake.sp"
    deck.write_text(wake_deck_text(header, netlist))
    session.command(f"source {deck}")
    session.command("save " + " ".join(WAKE_SAVED))
    session.command(f"tran 10p {WAKE_END_NS}n 0 {WAKE_STEP_PS}p")
    table_path = pathlib.Path(folder) / "wake.txt"
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command(f"wrdata {table_path} " + " ".join(WAKE_SAVED))

    # drop the calibrating circuit, which leaves the bisection circuit current again
    session.command("remcirc")
    current = [line for line in session.command("setcirc") if line.startswith("Current")]
    if not current or DECK.splitlines()[0] not in current[0]:
        raise SimulationError(f"the bisection circuit is not current after the wake ({current})")
    session.command(BISECTION_SAVED)
    try:
        return wake_decisions(read_table(table_path, ("time",) + WAKE_SAVED), vdd)
    except WaveError as error:
        raise SimulationError(f"calibrating run: {error}") from None


def measure(session, vdd, folder, header, netlist, repeat=False):
    bench = Bench(session, vdd)
    bench.set_code(0)
    uncal = bench.offset()
    results = {"uncal_mv": uncal}
    woken = wake(session, folder, header, netlist, vdd)
    code = woken["code"]
    print(f"offset: READY {woken['ready_ns']:.2f} ns; CAL1 {woken['cal1_sae']} SAE, decision {woken['cal1']:+d} "
          f"{woken['cal1_done_ns']:.2f} ns after its edge; CAL2 {woken['cal2_sae']} SAE, decision {woken['cal2']:+d} "
          f"{woken['cal2_done_ns']:.2f} ns after its edge", flush=True)
    if repeat:
        results["uncal_again_mv"] = bench.offset()
    bench.set_code(code)
    first = woken["cal1"]
    results |= {"cal_mv": bench.offset(), "cal1": first, "cal2": woken["cal2"], "trim_code": code,
                "cal1_sae": woken["cal1_sae"], "cal2_sae": woken["cal2_sae"], "ready_ns": woken["ready_ns"],
                "cal1_agrees": int(first != 0 and (first == -1) == (uncal > 0))}
    return results


def steps(session, vdd):
    """Steps M and N in mV on both sides, bisected with VF and then VS at VR1 and at VR2, and the trim slope at VR1."""
    bench = Bench(session, vdd)
    bench.set_code(0)
    plain = bench.offset(STEP_RESOLUTION_MV)
    found, drops = {}, {}
    for code, name in ((1, "m_mv"), (2, "n_mv"), (3, "m_vs_mv"), (4, "n_vs_mv")):
        bench.set_code(code)
        shifted = bench.offset(STEP_RESOLUTION_MV)
        found[name] = plain - shifted if code <= 2 else shifted - plain
        print(f"offset: code {CODES[code]}, offset {shifted:.2f} mV, step {found[name]:.2f} mV", flush=True)
        if code in (1, 2):
            level = f"vr{code}"
            drops[level] = vdd - session.run(f"meas tran {level}_at find v({level}) at={SAE_AT_NS}n")[f"{level}_at"]
    if not drops["vr1"] > drops["vr2"] > 0:
        raise SimulationError(f"VR1 and VR2 are not below VDD in turn (drops {drops['vr1'] * 1e3:.2f} and {drops['vr2'] * 1e3:.2f} mV)")
    return {"plain_mv": plain} | found | {"vr1_drop_mv": 1e3 * drops["vr1"], "vr2_drop_mv": 1e3 * drops["vr2"],
                                         "k_mv_per_v": found["m_mv"] / drops["vr1"]}


def bench_environment(name):
    """Run folder, header, netlist and supply that signoff gives a command bench; a missing one ends the bench."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"{name}: the environment lacks {error}")
    return folder, header, netlist, vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeat", action="store_true", help="bisect the uncalibrated offset twice in the session")
    parser.add_argument("--steps", action="store_true", help="bisect steps M and N instead of calibrating")
    parser.add_argument("--uncal", action="store_true", help="bisect the uncalibrated offset alone")
    arguments = parser.parse_args()
    folder, header, netlist, vdd = bench_environment("offset")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"offset: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}, vdd {vdd} V", flush=True)
    deck = folder / "offset.sp"
    deck.write_text(deck_text(header, netlist))
    try:
        extracted = core_extracted(netlist)
        print(f"offset: hs_core from {netlist}, {'extracted' if extracted else 'schematic'}", flush=True)
        session = Session(deck, folder / "offset.log")
        if arguments.steps:
            results = steps(session, vdd)
            results["trim_code"] = 0
        elif arguments.uncal:
            bench = Bench(session, vdd)
            bench.set_code(0)
            results = {"uncal_mv": bench.offset(), "trim_code": 0}
        else:
            results = measure(session, vdd, folder, header, netlist, arguments.repeat)
    except SimulationError as error:
        sys.exit(f"offset: {error}")
    print(f"offset: trim code {CODES[results['trim_code']]}")
    results["core_extracted"] = extracted
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
