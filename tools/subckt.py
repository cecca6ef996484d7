#!/usr/bin/env python3
"""Turn an xschem top-level netlist into a subcircuit file"""

import pathlib
import re
import sys

for name in sys.argv[1:]:
    path = pathlib.Path(name)
    text = path.read_text()
    if not re.search(r"(?m)^\*\*\.subckt ", text) or not re.search(r"(?m)^\*\*\.ends", text):
        sys.exit(f"{path}: xschem wrote no top subcircuit")
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    text = re.sub(r"(?m)^\.end\s*\Z", "", text)
    path.write_text(text)
    print(f"netlisted {path}")
