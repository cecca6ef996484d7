"""Offset deck structure"""

import pathlib

import pytest

from hatch_sense import offset
from hatch_sense.session import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
INNER = {"vf", "vs", "vr1", "vr2", "vddp"}
FLAT_CORE = """\
.subckt hs_core BL BLB PREB EQB SAE VF VS OUT OUTB VDDP VSS
XM1 OUT OUTB VDDP VDDP sg13_lv_pmos w=4u l=0.25u ng=1 m=1
C1 OUT VSS 1.2f
.ends
"""
PLAIN_CORE = """\
.subckt hs_core BL BLB PREB EQB SAE VF VS OUT OUTB VDDP VSS
XPRE BL BLB PREB EQB VDDP hs_pre
XSA BL BLB SAE VF VS OUT OUTB VDDP VSS hs_sa
.ends
"""


def bench_elements(text):
    """(line, nodes) of every bench element: anything but a subcircuit instance or a control line."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+xX":
            continue
        count = 4 if words[0][0] in "eEgG" else 2
        found.append((line, {word.lower() for word in words[1:1 + count]}))
    return found


def test_offset_deck_defines_no_cell():
    for text in (offset.deck_text("header.spice", "cells.spice"), offset.wake_deck_text("header.spice", "cells.spice")):
        print(f"offset deck: {len(text.splitlines())} lines")
        assert ".subckt" not in text.lower()
        assert ".include cells.spice" in text


def instances(text):
    return [line.split()[0].lower() for line in text.splitlines() if line.lower().startswith("x")]


def test_both_circuits_expand_the_core_first():
    """The mismatch draw follows the expansion order, so the core must come first in both circuits."""
    bisection = instances(offset.deck_text("header.spice", "cells.spice"))
    calibrating = instances(offset.wake_deck_text("header.spice", "cells.spice"))
    print(f"bisection circuit: {bisection}\ncalibrating circuit: {calibrating}")
    assert bisection[0] == calibrating[0] == "xcore"
    assert bisection[:5] == calibrating[:5]
    assert "xseq" in calibrating and "xseq" not in bisection


@pytest.mark.parametrize("deck", ["offset", "offset_wake", "sa_delay"])
def test_no_bench_element_on_inner_nodes(deck):
    if deck == "offset":
        text = offset.deck_text("header.spice", "cells.spice")
    elif deck == "offset_wake":
        text = offset.wake_deck_text("header.spice", "cells.spice")
    else:
        text = (ROOT / "benches/sa_delay.sp").read_text()
    elements = bench_elements(text)
    print(f"{deck}: {len(elements)} bench elements checked")
    assert elements
    touching = [line for line, nodes in elements if nodes & INNER]
    assert not touching, touching


def test_bench_capacitor_is_caught():
    text = offset.deck_text("header.spice", "cells.spice").replace(".end\n", "Cvf vf vss 60f\n.end\n")
    assert [line for line, nodes in bench_elements(text) if nodes & INNER] == ["Cvf vf vss 60f"]


def test_sa_delay_takes_hs_core_from_signoff():
    text = (ROOT / "benches/sa_delay.sp").read_text().lower()
    assert "hs_core.sp" not in text
    assert ".subckt" not in text


def test_core_extracted(tmp_path):
    flat, plain, none = tmp_path / "flat.spice", tmp_path / "plain.spice", tmp_path / "none.spice"
    flat.write_text(FLAT_CORE)
    plain.write_text(PLAIN_CORE)
    none.write_text(PLAIN_CORE.replace("hs_core", "hs_other"))
    assert offset.core_extracted(flat) == 1
    assert offset.core_extracted(plain) == 0
    with pytest.raises(SimulationError):
        offset.core_extracted(none)


def test_built_core_is_schematic():
    built = ROOT / "build/cells/hs_core.spice"
    if not built.exists():
        pytest.fail(f"{built} is missing: run make first")
    assert offset.core_extracted(built) == 0
