"""hatch-sense analysis: ngspice sessions, offset bisection and step solver."""
