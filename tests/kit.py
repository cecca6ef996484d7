"""Kit set-up for tests that simulate"""

import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OFFSET_CELLS = ("hs_core", "hs_trim", "hs_ladder", "hs_olatch", "hs_pswitch")
COLUMN_CELLS = ("hs_bitcell", "hs_core", "hs_wdrv", "hs_trim", "hs_ladder", "hs_olatch", "hs_pswitch")
# the simulator options that the sign-off configuration gives every deck
SIGNOFF_OPTIONS = tomllib.loads((ROOT / "signoff/hatch_sense.toml").read_text())["spice"]["options"]
CORNERS = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/hatch_sense.limits.toml").read_text())["corner"]}


def corner(name):
    """header() arguments for one of the sign-off's corners; an unknown name raises KeyError."""
    entry = CORNERS[name]
    return {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"], "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"), "vdda": entry.get("params", {}).get("vdda", entry["vdd"])}


def header(folder, seed=None, process="tt", vdd=1.2, temp=27, options="method=gear reltol=1e-4", res="typ", cap="typ",
           vdda=None):
    """Model lines for one corner; a seed loads the mismatch sections and draws that sample."""
    end = "_mismatch" if seed else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}", f".lib {MODELS}/cornerRES.lib res_{res}{end}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}", f".option seed={seed or 1} {options}",
             f".temp {temp}", f".param vdd={vdd}", f".param vdda={vdd if vdda is None else vdda}"]
    path = pathlib.Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    (pathlib.Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi"))))
    return path


def netlist(folder, cells):
    """The built leaf netlists in one file; a missing one fails the test."""
    parts = []
    for cell in cells:
        path = ROOT / "build/cells" / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run make first")
        parts.append(path.read_text())
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def run_python(folder, code, vdd=1.2):
    """Run Python in a fresh process (libngspice is one instance a process) with the bench environment."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(pathlib.Path(folder) / "header.spice"),
                                "SIGNOFF_NETLIST": str(pathlib.Path(folder) / "cells.spice"), "SIGNOFF_VDD": str(vdd),
                                "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-c", code], cwd=folder, env=environment, capture_output=True, text=True)
    print(done.stdout[-3000:], done.stderr[-3000:])
    return done
