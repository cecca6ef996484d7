"""Model bench: the amplifier characterised on the column's trim path, then calibrations of the model"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

from .offset import MAX_STEP_PS, SAE_AT_NS, Bench, bench_environment, core_extracted, deck_text, steps, wake
from .session import Session, SimulationError, values

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEEDS = 40
CALIBRATIONS = 10000
CALIBRATION_SEED = 1
# The decision delay is taken at the 40 mV of the sae_delay row, and the regeneration time
# constant from a tenth of it; SAE falls 5 ns after it rises, and DONE's fall follows.
REFERENCE_MV = 40.0
SMALL_MV = 4.0
TIMING_END_NS = SAE_AT_NS + 6.3
MISMATCH_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
SOURCES = ("model/hs_calibration_bench.sv", "model/hs_sense_model.sv", "rtl/hs_seq.sv")
CELL_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")
BENCH_FIGURES = ("calibrations", "failures", "drawn_sigma_mv", "cal_sigma_mv", "cal_mean_mv", "model_k_mv_per_v",
                 "codes_clear", "codes_f_m", "codes_f_n", "codes_s_m", "codes_s_n")


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and one seed, as a row with samples loads them."""
    lines, swapped, seeded = [], set(), False
    for line in text.splitlines():
        library = re.match(rf"(\.lib\s+\S*corner({'|'.join(MISMATCH_FILES)})\.lib\s+)(\w+)\s*$", line, re.I)
        if library:
            if library[3].lower().endswith("_mismatch"):
                raise SimulationError("the header already loads the mismatch sections; the model row takes no samples")
            line = f"{library[1]}{library[3]}_mismatch"
            swapped.add(library[2])
        elif re.match(r"\s*\.option\s", line, re.I) and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if "MOSlv" not in swapped or not seeded:
        raise SimulationError("the header has no MOSlv section or no seed option to set")
    return "\n".join(lines) + "\n"


def uncalibrated_offset(folder, seed, header, netlist):
    """One seed's uncalibrated offset, bisected by the offset bench on its own deck in a process of its own."""
    run = folder / f"seed{seed}"
    run.mkdir(exist_ok=True)
    (run / "header.spice").write_text(mismatch_header(header, seed))
    environment = os.environ | {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                                "SIGNOFF_NETLIST": netlist, "SIGNOFF_SEED": str(seed)}
    done = subprocess.run([sys.executable, "-m", "hatch_sense.offset", "--uncal"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (run / "offset.out").write_text(done.stdout + done.stderr)
    found = values(done.stdout.splitlines())
    if done.returncode or "uncal_mv" not in found:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise SimulationError(f"seed {seed}: the offset bench failed ({tail[0]})")
    return found["uncal_mv"]


def spread(folder, header, netlist, jobs):
    offsets = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(uncalibrated_offset, folder, seed, header, netlist): seed for seed in range(1, SEEDS + 1)}
        for future in concurrent.futures.as_completed(futures):
            offsets[futures[future]] = future.result()
            print(f"model: seed {futures[future]}, uncalibrated offset {offsets[futures[future]]:+.2f} mV", flush=True)
    if len(set(offsets.values())) == 1:
        raise SimulationError(f"all {SEEDS} offsets are equal, so no mismatch was drawn")
    ordered = [offsets[seed] for seed in sorted(offsets)]
    return statistics.stdev(ordered), statistics.fmean(ordered)


def timing(session, bench, vdd, differential_mv):
    """SAE to DONE rising, and SAE falling to DONE falling, in ns for one input."""
    bench.apply(differential_mv)
    session.command(f"tran 5p {TIMING_END_NS}n 0 {MAX_STEP_PS}p")
    found = session.run(f"meas tran sae_rise when v(sae)={vdd / 2} rise=1",
                        f"meas tran done_rise when v(done)={vdd / 2} rise=1",
                        f"meas tran sae_fall when v(sae)={vdd / 2} fall=1",
                        f"meas tran done_fall when v(done)={vdd / 2} fall=1")
    decided, restored = 1e9 * (found["done_rise"] - found["sae_rise"]), 1e9 * (found["done_fall"] - found["sae_fall"])
    if not 0 < decided < 1e9 * found["sae_fall"] or restored <= 0:
        raise SimulationError(f"DONE did not rise after SAE and fall after it at {differential_mv:+.2f} mV")
    return decided, restored


def delays(session, vdd, offset_mv):
    """Decision delay at REFERENCE_MV, regeneration time constant and restore time, each the mean of both signs."""
    bench = Bench(session, vdd)
    bench.set_code(0)
    decided, constants, restored = [], [], []
    for sign in (1, -1):
        large, restore = timing(session, bench, vdd, offset_mv + sign * REFERENCE_MV)
        small, _ = timing(session, bench, vdd, offset_mv + sign * SMALL_MV)
        decided.append(large)
        constants.append((small - large) / math.log(REFERENCE_MV / SMALL_MV))
        restored.append(restore)
        print(f"model: {'+-'[sign < 0]}: DONE {large:.3f} ns after SAE at {REFERENCE_MV:g} mV, {small:.3f} ns at "
              f"{SMALL_MV:g} mV, falls {restore:.3f} ns after SAE falls", flush=True)
    if min(constants) <= 0:
        raise SimulationError("a smaller input did not decide later")
    return statistics.fmean(decided), statistics.fmean(constants), statistics.fmean(restored)


def calibrate(folder, parameters):
    """Compile and run the calibration bench with the characterised parameters; returns its figures."""
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    overrides = [f"-Phs_calibration_bench.{name}={value!r}" for name, value in parameters.items()]
    program = folder / "calibration.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *overrides,
                               *(str(ROOT / source) for source in SOURCES), *(str(cells / name) for name in CELL_VERILOG)],
                              capture_output=True, text=True)
    problems = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
    if compiled.returncode or not program.exists():
        raise SimulationError(f"iverilog failed: {(problems or ['no message'])[0]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "calibration.log").write_text(done.stdout + done.stderr)
    print("".join(f"model: {line}\n" for line in done.stdout.splitlines() if line.startswith("calibration bench")), end="")
    found = values(done.stdout.splitlines())
    missing = [name for name in BENCH_FIGURES if name not in found]
    if done.returncode or missing:
        raise SimulationError(f"the calibration bench did not print {', '.join(missing) or 'cleanly'}")
    if found["calibrations"] != parameters["RUNS"]:
        raise SimulationError(f"the calibration bench ran {found['calibrations']:g} of {parameters['RUNS']} calibrations")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="seeds bisected at once, one ngspice process each")
    arguments = parser.parse_args()
    folder, header, netlist, vdd = bench_environment("model")
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V", flush=True)

    try:
        extracted = core_extracted(netlist)
        print(f"model: hs_core from {netlist}, {'extracted' if extracted else 'schematic'}", flush=True)

        # characterise the nominal amplifier
        deck = folder / "model.sp"
        deck.write_text(deck_text(header, netlist))
        session = Session(deck, folder / "model.log")
        found = steps(session, vdd)
        delay, constant, restore = delays(session, vdd, found["plain_mv"])

        # time the sequencer's calibration SAE from CLK's edge in a wake of the nominal core
        woken = wake(session, folder, header, netlist, vdd)
        if woken["cal1_sae"] != 1 or woken["cal1_sae_delay_ns"] <= 0:
            raise SimulationError(f"the nominal wake gave CAL1 {woken['cal1_sae']} SAE pulses")
        sae_delay = woken["cal1_sae_delay_ns"]
        print(f"model: calibration SAE {sae_delay:.3f} ns after CLK's edge, READY {woken['ready_ns']:.2f} ns", flush=True)

        # draw the uncalibrated spread on the offset bench's deck
        sigma, mean = spread(folder, pathlib.Path(header).read_text(), netlist, arguments.jobs)
        print(f"model: uncalibrated offset {mean:+.3f} mV mean, {sigma:.3f} mV sigma over seeds 1 to {SEEDS}", flush=True)

        # calibrate the model
        parameters = {"RUNS": CALIBRATIONS, "SEED": CALIBRATION_SEED, "OFFSET_MEAN_MV": mean, "OFFSET_SIGMA_MV": sigma,
                      "VDD_V": vdd, "VR1_DROP_MV": found["vr1_drop_mv"], "VR2_DROP_MV": found["vr2_drop_mv"],
                      "M_MV": found["m_mv"], "N_MV": found["n_mv"], "M_VS_MV": found["m_vs_mv"], "N_VS_MV": found["n_vs_mv"],
                      "DELAY_NS": delay, "TAU_NS": constant, "RESTORE_NS": restore, "SAE_DELAY_NS": sae_delay}
        calibrated = calibrate(folder, parameters)
        if abs(calibrated["model_k_mv_per_v"] - found["k_mv_per_v"]) > 1e-3 * found["k_mv_per_v"]:
            raise SimulationError("the model's trim slope differs from the characterised one, so its parameters did not reach it")
    except SimulationError as error:
        sys.exit(f"model: {error}")

    figures = {"core_extracted": extracted, "k_mv_per_v": found["k_mv_per_v"], "m_mv": found["m_mv"], "n_mv": found["n_mv"],
               "m_vs_mv": found["m_vs_mv"], "n_vs_mv": found["n_vs_mv"], "vr1_drop_mv": found["vr1_drop_mv"],
               "vr2_drop_mv": found["vr2_drop_mv"], "delay_ns": delay, "tau_ns": constant, "restore_ns": restore, "sae_delay_ns": sae_delay,
               "uncal_sigma_mv": sigma, "uncal_mean_mv": mean,
               "m_sigma": found["m_mv"] / sigma, "n_sigma": found["n_mv"] / sigma,
               "m_vs_sigma": found["m_vs_mv"] / sigma, "n_vs_sigma": found["n_vs_mv"] / sigma}
    figures |= {name: calibrated[name] for name in BENCH_FIGURES if name != "model_k_mv_per_v"}
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
