"""Offset bench tests on the amplifier core"""

import re

import pytest

from kit import OFFSET_CELLS, header, netlist, run_python

PLANTED = """
import pathlib, sys
from hatch_sense import offset
from hatch_sense.session import Session
folder = pathlib.Path('.').resolve()
text = offset.deck_text(folder / 'header.spice', folder / 'cells.spice')
text = text.replace('Rbl bls bl 2k', 'Vplant bls blx {planted}m\\nRbl blx bl 2k')
(folder / 'planted.sp').write_text(text)
bench = offset.Bench(Session(folder / 'planted.sp'), 1.2)
bench.set_code(0)
print(f'found = {{bench.offset():.4f}}')
"""


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def planted(tmp_path, millivolts):
    folder = tmp_path / f"planted{millivolts}"
    folder.mkdir()
    header(folder)
    netlist(folder, OFFSET_CELLS)
    done = run_python(folder, PLANTED.format(planted=millivolts))
    assert done.returncode == 0
    return figures(done.stdout)["found"]


def test_planted_offset_both_signs(tmp_path):
    up, down = planted(tmp_path, 3), planted(tmp_path, -3)
    print(f"planted +3 mV: {up:.3f} mV, planted -3 mV: {down:.3f} mV")
    assert up - down == pytest.approx(6.0, abs=0.25)
    assert abs(up + down) / 2 < 1.0


def test_one_seed_twice_in_a_session(tmp_path):
    header(tmp_path, seed=5)
    netlist(tmp_path, OFFSET_CELLS)
    done = run_python(tmp_path, "from hatch_sense import offset; import sys; sys.argv = ['offset', '--repeat']; offset.main()")
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found["uncal_mv"] == found["uncal_again_mv"]
    assert found["uncal_mv"] != 0.0
