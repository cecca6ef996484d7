#!/usr/bin/env python3
"""Type out xschem schematics from leaf cell sources"""

import argparse
import pathlib
import re
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"
PITCH_X, PITCH_Y = 400, 160
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"

# pin offsets of the kit's and xschem's symbols
PINS = {
    "sg13_lv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_lv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cap_cmim": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
SYMBOLS = {
    "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "capa": "capa.sym",
}


class SourceError(ValueError):
    pass


def parse(text):
    """Read a leaf source: (title, name, ports, items) with items ('label', text) or ('device', fields)."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SourceError("the first line must be a title comment")
    title, name, ports, items, ended = lines[0][1:].strip(), None, None, [], False
    for number, line in enumerate(lines[1:], 2):
        stripped = line.strip()
        if not stripped or ended:
            continue
        if stripped.startswith("*"):
            if name:
                items.append(("label", stripped[1:].strip()))
            continue
        code, _, reason = stripped.partition(" ; ")
        words = code.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            ended = True
        elif name is None:
            raise SourceError(f"line {number}: a device before .subckt")
        else:
            items.append(("device", device(words, reason.strip(), number)))
    if not name or not ended:
        raise SourceError("no complete .subckt")
    return title, name, ports, items


def device(words, reason, number):
    """One device line as a dict of name, model, nodes and parameters."""
    first = words[0]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if not reason:
        raise SourceError(f"line {number}: {first} has no reason after ' ; '")
    if first[0] in "Cc" and len(plain) == 3:
        return {"name": first, "model": "capa", "nodes": plain[:2], "value": plain[2], "params": params, "reason": reason}
    if first[0] not in "Xx" or len(plain) < 3:
        raise SourceError(f"line {number}: '{first}' is not a device form the schematic takes")
    model = plain[-1]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        nodes, need = plain[:4], ("w", "l", "ng", "m", "as", "ad", "ps", "pd")
    elif model == "rppd":
        nodes, need = plain[:3], ("w", "l", "b", "m")
    elif model == "cap_cmim":
        nodes, need = plain[:2], ("w", "l", "m")
    else:
        raise SourceError(f"line {number}: model {model} is not one the schematic takes")
    if missing := [key for key in need if key not in params]:
        raise SourceError(f"line {number}: {first} lacks {', '.join(missing)}")
    if params.get("m") != "1":
        raise SourceError(f"line {number}: {first} has m={params.get('m')}; repeat the instance instead")
    if len(nodes) != len(plain) - 1:
        raise SourceError(f"line {number}: {first} has {len(plain) - 1} nodes")
    return {"name": first, "model": model, "nodes": nodes, "params": params, "reason": reason}


def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def schematic(source_name, title, ports, items):
    """The .sch text: every pin of every device carries a net label, so no wire is drawn."""
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{{quote(title)} (typed out from {source_name} by tools/typesch.py)}} 0 -200 0 0 0.5 0.5 {{}}\n")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index + 1} lab={port}}}\n")
    row, label_number = 0, len(ports)
    for kind, item in items:
        y = row * PITCH_Y
        if kind == "label":
            out.append(f"T {{{quote(item)}}} 0 {y - 60} 0 0 0.3 0.3 {{}}\n")
            continue
        x = 100
        model = item["model"]
        attributes = instance_attributes(item)
        out.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{{attributes}}}\n")
        pins = list(PINS[model].items())
        for (_, (dx, dy)), node in zip(pins, item["nodes"]):
            label_number += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{label_number} lab={node}}}\n")
        out.append(f"T {{{quote(item['reason'])}}} {x + 160} {y - 20} 0 0 0.2 0.2 {{}}\n")
        row += 1
    return "".join(out)


def instance_attributes(item):
    model, params, name = item["model"], item["params"], item["name"]
    if model == "capa":
        return f"name={name} value={item['value']} m=1"
    short = name[1:]
    if model.startswith("sg13_lv"):
        keys = ("w", "l", "ng", "m", "as", "ad", "ps", "pd")
        fields = " ".join(f"{key}={params[key]}" for key in keys)
        return f'name={short} {fields} model={model} spiceprefix=X\nformat="{MOS_FORMAT}"'
    if model == "rppd":
        return f"name={short} w={params['w']} l={params['l']} b={params['b']} m=1 model=rppd body={item['nodes'][2]} spiceprefix=X"
    return f"name={short} w={params['w']} l={params['l']} m=1 model=cap_cmim spiceprefix=X"


def symbol(name, ports):
    """A plain box symbol with every port on the left."""
    height = 20 * len(ports) + 20
    out = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n', "V {}\nS {}\nE {}\n"]
    out.append(f"B 4 -80 -20 80 {height - 20} {{}}\n")
    for index, port in enumerate(ports):
        y = index * 20
        out.append(f"L 4 -100 {y} -80 {y} {{}}\n")
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}\n")
        out.append(f"T {{{port}}} -75 {y - 5} 0 0 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} -60 {height - 15} 0 0 0.25 0.25 {{}}\n")
    out.append("T {@name} -60 -35 0 0 0.2 0.2 {}\n")
    return "".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="+", type=pathlib.Path)
    parser.add_argument("--check", action="store_true", help="fail if a committed schematic differs")
    arguments = parser.parse_args()
    stale = []
    for source in arguments.sources:
        try:
            title, name, ports, items = parse(source.read_text())
        except SourceError as error:
            sys.exit(f"{source}: {error}")
        if name != source.stem:
            sys.exit(f"{source}: the subcircuit is {name}, not {source.stem}")
        for path, text in ((source.with_suffix(".sch"), schematic(source.name, title, ports, items)),
                           (source.with_suffix(".sym"), symbol(name, ports))):
            if arguments.check:
                if not path.exists() or path.read_text() != text:
                    stale.append(str(path))
            else:
                path.write_text(text)
                print(f"typed {path}")
    if stale:
        sys.exit("out of date (run make schematics): " + " ".join(stale))


if __name__ == "__main__":
    main()
