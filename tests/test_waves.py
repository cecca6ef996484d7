"""Waveform measure tests: column, wake and power figures on signals with known answers"""

import numpy
import pytest

from hatch_sense import column, power, wake
from hatch_sense.stimulus import rising_edge
from hatch_sense.waves import WaveError, crossing, read_table

VDD = 1.2
STEP = 10e-12


def signal(time, start, events):
    """A level that steps to each (time in s, value) with a 20 ps ramp."""
    values = numpy.full_like(time, start)
    for at, value in events:
        ramp = numpy.clip((time - at) / 20e-12, 0.0, 1.0)
        values = values + ramp * (value - values) * (time >= at)
    return values


def column_table(flip_read=None, drop_sense=None, swap_lines=False):
    stop = column.stop_ns() * 1e-9
    time = numpy.arange(0.0, stop, STEP)
    sense, dout, high, low = [], [], [], []
    for number, cycle, _, data in column.reads():
        at = (rising_edge(cycle) + 2.6) * 1e-9
        if number != drop_sense:
            sense += [(at, VDD), (at + 0.8e-9, 0.0)]
        value = (1 - data) if number == flip_read else data
        dout.append((at + 0.5e-9, VDD * value))
        differential = 0.061 + 0.001 * number
        bl, blb = (VDD, VDD - differential) if data else (VDD - differential, VDD)
        if swap_lines:
            bl, blb = blb, bl
        high += [(at - 2e-9, bl), (at + 1e-9, VDD)]
        low += [(at - 2e-9, blb), (at + 1e-9, VDD)]
    return {"time": time, "v(ready)": signal(time, 0.0, [(40e-9, VDD)]),
            "v(xcol.sae)": signal(time, 0.0, sense), "v(dout)": signal(time, 0.0, dout),
            "v(xcol.xanalog.out)": signal(time, VDD, high), "v(xcol.xanalog.outb)": signal(time, VDD, low),
            "v(vddp)": signal(time, VDD - 0.02, [(200e-9, VDD - 0.05), (201e-9, VDD - 0.02)])}


def test_column_clean():
    figures = column.analyse(column_table(), VDD)
    print(figures)
    assert figures["bit_errors"] == 0
    assert figures["reads"] == 32
    assert figures["dbl_min_mv"] == pytest.approx(61.0, abs=0.5)
    assert figures["dbl_max_mv"] == pytest.approx(92.0, abs=0.5)
    assert figures["vddp_min_v"] == pytest.approx(VDD - 0.05, abs=1e-3)
    assert figures["vddp_droop_mv"] == pytest.approx(50.0, abs=1.0)


def test_column_counts_wrong_and_missing_reads():
    assert column.analyse(column_table(flip_read=5), VDD)["bit_errors"] == 1
    assert column.analyse(column_table(drop_sense=7), VDD)["bit_errors"] == 1


def test_column_swapped_bit_lines_read_negative():
    assert column.analyse(column_table(swap_lines=True), VDD)["dbl_min_mv"] < 0


def wake_table(settle_ns=10.0, ready_ns=25.0, read=True, data_right=True):
    stop = wake.stop_ns(wake.PHASES) * 1e-9
    time = numpy.arange(0.0, stop, STEP)
    pd, ready, sense, out, outb, dout, vr1, vr2 = [], [], [], [], [], [], [], []
    for phase in wake.PHASES:
        release = phase["release"] * 1e-9
        pd += [(phase["down"] * 1e-9, VDD), (release, 0.0)]
        ready += [(phase["down"] * 1e-9, 0.0), (release + ready_ns * 1e-9, VDD)]
        vr1 += [(phase["down"] * 1e-9, 0.0), (release + settle_ns * 1e-9, 1.1)]
        vr2 += [(phase["down"] * 1e-9, 0.0), (release + 5e-9, 1.15)]
        at = release + (ready_ns + 2.6) * 1e-9
        if read:
            sense += [(at, VDD), (at + 0.8e-9, 0.0)]
            side = outb if phase["data"] else out
            side += [(at + 0.4e-9, 0.0), (at + 0.9e-9, VDD)]
        value = phase["data"] if data_right else 1 - phase["data"]
        dout.append((at + 0.5e-9, VDD * value))
    trim = {f"v(xcol.trim{bit})": signal(time, 0.0, []) for bit in range(4)}
    trim["v(xcol.trim1)"] = signal(time, 0.0, [(wake.PHASES[0]["release"] * 1e-9 + 20e-9, VDD)])
    return trim | {"time": time, "v(pd)": signal(time, VDD, [(5.2e-9, 0.0)] + pd), "v(ready)": signal(time, 0.0, [(40e-9, VDD)] + ready),
            "v(dout)": signal(time, 0.0, dout), "v(vr1)": signal(time, 1.1, vr1), "v(vr2)": signal(time, 1.15, vr2),
            "v(xcol.sae)": signal(time, 0.0, sense), "v(xcol.xanalog.out)": signal(time, VDD, out),
            "v(xcol.xanalog.outb)": signal(time, VDD, outb)}


def test_wake_takes_the_latest_event():
    table = wake_table()
    total, ready, code, _ = wake.release_to_ready(table, VDD, wake.PHASES[0])
    assert code == 2
    print(f"total {total:.3f} ns, READY {ready:.3f} ns")
    assert ready == pytest.approx(25.01, abs=0.05)
    assert total == pytest.approx(28.0, abs=0.1)
    late_references, _, _, _ = wake.release_to_ready(wake_table(settle_ns=33.0), VDD, wake.PHASES[1])
    release = wake.PHASES[1]["release"]
    next_edge = min(edge for edge in (rising_edge(cycle) for cycle in range(100)) if edge > release + 33.0)
    assert late_references == pytest.approx(next_edge - release, abs=0.1)


def test_wake_fails_without_first_read():
    with pytest.raises(WaveError):
        wake.release_to_ready(wake_table(read=False), VDD, wake.PHASES[0])


def test_wake_fails_on_wrong_first_read():
    with pytest.raises(WaveError):
        wake.release_to_ready(wake_table(data_right=False), VDD, wake.PHASES[1])


def power_table(wrong_cycle=None):
    stop = (rising_edge(power.READS[1]) + 1) * 1e-9
    time = numpy.arange(0.0, stop, STEP)
    dout = []
    for cycle in range(*power.READS):
        value = cycle % 2 if cycle != wrong_cycle else 1 - cycle % 2
        dout.append(((rising_edge(cycle) + 3.0) * 1e-9, VDD * value))
    flat = numpy.ones_like(time)
    return {"time": time, "v(vdd)": VDD * flat, "v(vdda)": VDD * flat, "i(vdd)": -50e-6 * flat,
            "i(vdda)": -5e-6 * flat, "i(vseq)": 20e-6 * flat, "v(ready)": signal(time, 0.0, [(40e-9, VDD)]),
            "v(dout)": signal(time, 0.0, dout), "v(vddp)": (VDD - 0.02) * flat}


def test_power_known_currents():
    figures = power.analyse(power_table(), VDD)
    assert figures["active_uw"] == pytest.approx(66.0, rel=1e-3)
    assert figures["sequencer_uw"] == pytest.approx(23.6, rel=1e-3)


def test_power_fails_when_reads_are_wrong():
    with pytest.raises(WaveError):
        power.analyse(power_table(wrong_cycle=20), VDD)


def test_crossing_direction():
    time = numpy.arange(0.0, 10e-9, STEP)
    values = signal(time, 0.0, [(2e-9, VDD), (6e-9, 0.0)])
    assert crossing(time, values, VDD / 2, 0, 10e-9, rising=True) == pytest.approx(2.01e-9, abs=2e-12)
    assert crossing(time, values, VDD / 2, 0, 10e-9, rising=False) == pytest.approx(6.01e-9, abs=2e-12)
    with pytest.raises(WaveError):
        crossing(time, values, VDD / 2, 7e-9, 10e-9, rising=True)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1 2\n1e-9 1\n",
                                  "time v(b)\n0 1\n1e-9 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_table(path, ("time", "v(a)"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt", ("time",))
