"""Wake figure with the first read suppressed: the bench must fail, not print a time"""

import os
import re
import subprocess
import sys

from hatch_sense import wake
from hatch_sense.stimulus import Wave, rising_edge
from kit import COLUMN_CELLS, ROOT, SIGNOFF_OPTIONS, STDCELLS, header, netlist


def test_wake_without_first_read_fails(tmp_path):
    phase = wake.SCENARIOS["wake"][0]
    # the sign-off's options: without its 10 TOhm from every node to ground, the clamped sequencer's
    # floating nodes left the operating point at NaN
    header(tmp_path, options=SIGNOFF_OPTIONS)
    netlist(tmp_path, COLUMN_CELLS)
    text = wake.deck("wake")

    # hold CS low from the release on, so no read follows READY
    select = Wave()
    cycle = phase["prepare"]
    select.set(rising_edge(cycle) - 1.5, True).set(rising_edge(cycle + 3) - 1.5, False)
    text = re.sub(r"(?m)^Vcs .*$", select.source("Vcs", "css"), text)
    # skip the probe run and the width search, whose pilots need CS, and end after the first phase's window
    stop = phase["release"] + wake.WINDOW_NS + 5.0
    text = re.sub(r"(?ms)^tran 100p \S+$.*^reset$\n", "", text)
    text = re.sub(r"(?m)^tran 100p \S+$", f"tran 100p {stop:.1f}n", text)
    title, rest = text.split("\n", 1)
    includes = [f".include {tmp_path}/header.spice", f".include {tmp_path}/cells.spice", f".include {STDCELLS}"]
    text = "\n".join([title, *includes, rest.replace("../", f"{ROOT}/")])
    deck = tmp_path / "suppressed.sp"
    deck.write_text(text)

    environment = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path), "PDK": "ihp-sg13g2"}
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode == 0 and (tmp_path / "wake.txt").exists(), run.stdout[-2000:]

    # judge only the first phase, which the shortened run covers
    code = (f"from hatch_sense import wake, waves\n"
            f"table = waves.read_table('wake.txt', ('time',) + tuple(f'v({{node}})' for node in wake.SAVED))\n"
            f"print(wake.release_to_ready(table, 1.2, wake.SCENARIOS['wake'][0]))\n")
    judged = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True,
                            env=os.environ | {"PYTHONPATH": str(ROOT)})
    print(judged.stdout, judged.stderr[-500:])
    assert judged.returncode != 0
    assert "no rising crossing" in judged.stderr
