#!/usr/bin/env python3
"""Check the example deck's log"""

import pathlib
import re
import sys

VDD = 1.2
NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"


def check(text):
    """Problems found in the log: a missing measure, an ngspice error, or a read of the wrong value."""
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s+=\s+{NUMBER}", text)}
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|unknown model type|failed", line)]
    for name in ("ready_ns", "read_row3", "read_row5"):
        if name not in found:
            problems.append(f"{name} was not measured")
    if "read_row3" in found and found["read_row3"] < 0.9 * VDD:
        problems.append(f"row 3 read {found['read_row3']:.3f} V after a 1 was written")
    if "read_row5" in found and found["read_row5"] > 0.1 * VDD:
        problems.append(f"row 5 read {found['read_row5']:.3f} V after a 0 was written")
    return found, problems


def main():
    path = pathlib.Path(sys.argv[1])
    if not path.exists():
        sys.exit(f"example: {path} is missing")
    found, problems = check(path.read_text())
    if problems:
        sys.exit("example: " + "; ".join(problems))
    print(f"example: READY at {found['ready_ns'] * 1e9:.1f} ns, row 3 read {found['read_row3']:.2f} V (1), "
          f"row 5 read {found['read_row5']:.2f} V (0)")


if __name__ == "__main__":
    main()
