"""Layout rule cases"""

import argparse
import os

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def base(layout, cell):
    """An N+ area with its substrate tie 2 um away, as every case has."""
    add(layout, cell, ACTIV, 0, 0, 2, 2)
    add(layout, cell, ACTIV, 0, 4, 2, 5)
    add(layout, cell, PSD, -0.2, 3.8, 2.2, 5.2)
    add(layout, cell, METAL1, 0, 0, 1, 0.2)


def add(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def lu_far(layout, cell):
    add(layout, cell, ACTIV, 30, 0, 32, 2)


def lu_near(layout, cell):
    add(layout, cell, ACTIV, 20, 4, 21.5, 5)


def lu_in_well(layout, cell):
    add(layout, cell, ACTIV, 40, 0, 42, 2)
    add(layout, cell, NWELL, 39, -1, 43, 3)


def metal1_wide_close(layout, cell):
    add(layout, cell, METAL1, 10, 10, 10.4, 13)
    add(layout, cell, METAL1, 10.6, 10, 10.8, 13)


def metal2_wide_close(layout, cell):
    add(layout, cell, METAL2, 10, 10, 10.5, 13)
    add(layout, cell, METAL2, 10.72, 10, 10.92, 13)


def metal2_wide_apart(layout, cell):
    add(layout, cell, METAL2, 10, 10, 10.5, 13)
    add(layout, cell, METAL2, 10.75, 10, 10.95, 13)


def metal2_wide_short_run(layout, cell):
    add(layout, cell, METAL2, 10, 10, 10.5, 13)
    add(layout, cell, METAL2, 10.72, 11, 10.92, 11.8)


def metal3_very_wide(layout, cell):
    add(layout, cell, METAL3, 10, 10, 22, 22)
    add(layout, cell, METAL3, 22.5, 10, 23, 22)


def topmetal2_wide_close(layout, cell):
    add(layout, cell, TOPMETAL2, 10, 10, 16, 70)
    add(layout, cell, TOPMETAL2, 20, 10, 22, 70)


CASES = {
    "lu_far": (lu_far, "LU.b"),
    "lu_near": (lu_near, None),
    "lu_in_well": (lu_in_well, None),
    "metal1_wide_close": (metal1_wide_close, "Metal1 wider than 0.3"),
    "metal2_wide_close": (metal2_wide_close, "Metal2 wider than 0.39"),
    "metal2_wide_apart": (metal2_wide_apart, None),
    "metal2_wide_short_run": (metal2_wide_short_run, None),
    "metal3_very_wide": (metal3_very_wide, "Metal3 wider than 10"),
    "topmetal2_wide_close": (topmetal2_wide_close, "TopMetal2 wider than 5"),
}


def write(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    base(layout, cell)
    CASES[name][0](layout, cell)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def main():
    parser = argparse.ArgumentParser(description="Write the layout rule cases as GDS")
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    for name in CASES:
        print(f"layout_cases: wrote {write(args.folder, name)}")


if __name__ == "__main__":
    main()
