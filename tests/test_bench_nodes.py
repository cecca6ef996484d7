"""No bench element on the column's inner nodes"""

import pathlib
import re

import pytest

from hatch_sense import offset

ROOT = pathlib.Path(__file__).resolve().parent.parent
INNER = {"vf", "vs", "vr1", "vr2", "vddp"}
ELEMENT = re.compile(r"^\s*([rclvieghfbdmqx])\w*\s", re.I)


def element_nodes(line):
    """The nodes of one bench element; subcircuit instances (the IP, and kit cells standing for its logic) have none."""
    words = line.split(";")[0].split()
    kind = words[0][0].lower()
    if kind == "x":
        return []
    if kind == "v" and len(words) == 4 and words[3].lower() in ("0", "dc 0"):
        return []
    if kind in "rclvidbq":
        return [word.lower() for word in words[1:3]]
    if kind in "eg":
        return [word.lower() for word in words[1:5]]
    return [word.lower() for word in words[1:3]]


def touching(text):
    """Element lines of a deck that touch an inner node, outside its subcircuit definitions and control section."""
    found, depth, control = [], 0, False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            depth += 1
        elif lowered.startswith(".ends"):
            depth -= 1
        elif lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif depth == 0 and not control and ELEMENT.match(line) and INNER & set(element_nodes(line)):
            found.append(line.strip())
    return found


def test_touching_finds_a_planted_capacitor():
    assert touching("* deck\nCvf vf vss 60f\nXcol a b c hs_col\n.end\n") == ["Cvf vf vss 60f"]
    assert touching("* deck\nRvr1 vr1 vss 1meg\nVsense vddp vddp_load 0\n") == ["Rvr1 vr1 vss 1meg"]
    assert touching("* deck\nCout dout vss 10f\nXtrim vr1 vr2 a b c d vf vs vdd vss hs_trim\n") == []


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_committed_deck(deck):
    found = touching((ROOT / "benches" / deck).read_text())
    print(f"{deck}: {len(found)} bench elements on inner nodes")
    assert not found, found


def test_offset_deck(tmp_path):
    text = offset.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice")
    found = touching(text)
    print(f"offset deck: {len(found)} bench elements on inner nodes")
    assert not found, found
