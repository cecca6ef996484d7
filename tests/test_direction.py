"""Calibration direction: the synthesised sequencer's trim code against planted latch mismatches"""

import re
import subprocess

import pytest

from hatch_sense import decks
from hatch_sense.stimulus import Wave
from kit import COLUMN_CELLS, ROOT, STDCELLS, header, netlist, run_python

CODES = {(-1, "M"): 1, (-1, "N"): 2, (1, "M"): 3, (1, "N"): 4}

STEPS = """
import pathlib
from hatch_sense import offset
from hatch_sense.session import Session
folder = pathlib.Path('.').resolve()
(folder / 'offset.sp').write_text(offset.deck_text(folder / 'header.spice', folder / 'cells.spice'))
bench = offset.Bench(Session(folder / 'offset.sp'), 1.2)
bench.set_code(0)
plain = bench.offset()
bench.set_code(1 if plain > 0 else 3)
print(f'plain = {plain:.4f}')
print(f'stepped = {bench.offset():.4f}')
"""


def planted_sense_amplifier(folder, device, scale):
    """hs_sa with one offset-setting device widened; a test input, written to the test's own folder."""
    text = (ROOT / "build/cells/hs_sa.spice").read_text()
    line = re.search(rf"(?m)^{device} .*$", text)[0]
    width = float(re.search(r" w=([\d.]+)u", line)[1])
    text = text.replace(line, re.sub(r" w=[\d.]+u", f" w={width * scale:.4f}u", line))
    (folder / "hs_sa.spice").write_text(text)


def wake_deck(folder):
    """The whole column woken once with no access, printing the trim code after READY."""
    idle = Wave()
    lines = decks.heading("trim direction check", "tests/test_direction.py")
    lines = [line.replace("../", f"{ROOT}/") for line in lines]
    lines += [f".include {folder}/header.spice", f".include {folder}/column_cells.spice", f".include {STDCELLS}"]
    lines += decks.supplies() + decks.controls(Wave(start=True).set(5.2, False), idle, idle, idle)
    lines += decks.word_lines([Wave(high="{vdda}") for _ in range(decks.ROWS)]) + decks.column(powered=False)
    lines += [".tran 100p 60n"] + [f".meas tran trim{bit} find v(xcol.trim{bit}) at=59n" for bit in range(4)]
    lines += [".meas tran ready_end find v(ready) at=59n", ".end", ""]
    path = folder / "wake.sp"
    path.write_text("\n".join(lines))
    return path


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


@pytest.mark.parametrize("device,scale", [("XMN1", 1.015), ("XMN1", 1.14), ("XMN2", 1.015), ("XMN2", 1.14)])
def test_trim_code_reduces_planted_offset(tmp_path, device, scale):
    header(tmp_path)
    cells = netlist(tmp_path, COLUMN_CELLS)
    planted_sense_amplifier(tmp_path, device, scale)
    text = cells.read_text().replace((ROOT / "build/cells/hs_sa.spice").read_text(), (tmp_path / "hs_sa.spice").read_text())
    cells.write_text(text)
    (tmp_path / "column_cells.spice").write_text(text)

    # offset and step M on the offset deck
    done = run_python(tmp_path, STEPS)
    assert done.returncode == 0
    found = figures(done.stdout)
    plain, stepped = found["plain"], found["stepped"]
    step = abs(plain - stepped)
    print(f"{device} x{scale}: offset {plain:.2f} mV, M {step:.2f} mV")
    if scale < 1.05:
        assert abs(plain) < 0.7 * step, "the small case must lie below M"
    else:
        assert abs(plain) > 1.5 * step, "the large case must lie above M"
    sign = -1 if plain > 0 else 1
    expected = CODES[(sign, "M" if abs(plain) > step else "N")]

    # trim code of the synthesised sequencer after READY
    deck = wake_deck(tmp_path)
    environment = {"SPICE_USERINIT_DIR": str(tmp_path), "PDK": "ihp-sg13g2"}
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(__import__("os").environ) | environment)
    values = figures(run.stdout)
    assert run.returncode == 0 and "ready_end" in values, run.stdout[-2000:]
    assert values["ready_end"] > 0.6, "READY did not rise"
    code = [bit + 1 for bit in range(4) if values[f"trim{bit}"] > 0.6]
    print(f"trim code after READY: {code}, expected {expected}")
    assert code == [expected]
