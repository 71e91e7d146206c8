# Test layouts for the rule check

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

folder = globals().get("out")
if not folder:
    print("rule_layouts: give the output folder with -rd out=FOLDER")
    sys.exit(2)
os.makedirs(folder, exist_ok=True)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x, y, x + 1, y + 1)]


# Keep the other rule runnable and clean, far from the case
QUIET_METAL = [(METAL1, -200, 0, -195, 0.2)]
QUIET_ACTIVE = tie(-200, -50) + [(ACTIV, -197, -50, -196, -49)]


def write(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rule_case")
    for (number, datatype), left, bottom, right, top in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(left, bottom, right, top))
    layout.write(os.path.join(folder, name + ".gds"))
    print(f"rule_layouts: wrote {name}.gds")


def latchup_case(name, boxes):
    write(name, boxes + QUIET_METAL)


# Draw a wide line and a 0.2 um neighbor above it, or a neighbor of the given width
def spacing_case(name, metal, width, length, gap, run, neighbor=0.2, extra=()):
    boxes = [(metal, 0, 0, length, width), (metal, 0, width + gap, run, width + gap + neighbor)]
    write(name, boxes + list(extra) + QUIET_ACTIVE)


# Write the latch-up cases
latchup_case("lub_near", tie(0, 0) + [(ACTIV, 3, 0, 20.95, 1)])
latchup_case("lub_far", tie(0, 0) + [(ACTIV, 3, 0, 21.05, 1)])
latchup_case("lub_diagonal_near", tie(0, 0) + [(ACTIV, 5, 5, 15.1, 15.1)])
latchup_case("lub_diagonal_far", tie(0, 0) + [(ACTIV, 5, 5, 15.16, 15.16)])
latchup_case("lub_worst_left", tie(0, 0) + [(ACTIV, 3, 0, 21.3, 1), (ACTIV, -20.8, 0, -2, 1)])
latchup_case("lub_worst_right", tie(0, 0) + [(ACTIV, -20.3, 0, -2, 1), (ACTIV, 3, 0, 21.8, 1)])
latchup_case("lub_nwell_nplus", tie(0, 0) + [(ACTIV, 3, 0, 10, 1), (ACTIV, 40, 0, 45, 1), (NWELL, 39, -1, 46, 2)])
latchup_case("lub_nwell_tie", tie(0, 0) + [(NWELL, -1, -1, 2, 2), (ACTIV, 3, 0, 10, 1)])

# Write the Metal1 cases
spacing_case("m1e_fail", METAL1, 0.31, 1.2, 0.21, 1.2)
spacing_case("m1e_pass", METAL1, 0.31, 1.2, 0.22, 1.2)
spacing_case("m1e_narrow", METAL1, 0.30, 1.2, 0.21, 1.2)
spacing_case("m1e_short", METAL1, 0.31, 0.9, 0.21, 0.9)
spacing_case("m1e_run_1um", METAL1, 0.31, 1.0, 0.21, 1.0)
spacing_case("m1e_both_wide", METAL1, 0.31, 1.2, 0.21, 1.2, neighbor=0.31)
spacing_case("m1e_stub", METAL1, 0.31, 0.6, 0.21, 1.2, extra=[(METAL1, 0.6, 0.11, 1.2, 0.31)])
write("m1e_worst_first", [(METAL1, 0, 0, 4, 0.31), (METAL1, 0, 0.51, 1.2, 0.71), (METAL1, 2.5, 0.52, 3.7, 0.72)]
      + QUIET_ACTIVE)
write("m1e_worst_second", [(METAL1, 2.5, 0.51, 3.7, 0.71), (METAL1, 0, 0.52, 1.2, 0.72), (METAL1, 0, 0, 4, 0.31)]
      + QUIET_ACTIVE)
spacing_case("m1f_fail", METAL1, 10.01, 10.2, 0.59, 10.2)
spacing_case("m1f_pass", METAL1, 10.01, 10.2, 0.6, 10.2)
spacing_case("m1f_narrow", METAL1, 10.0, 10.2, 0.59, 10.2)
spacing_case("m1f_short", METAL1, 10.01, 10.0, 0.59, 10.0)

# Write the upper metal cases
spacing_case("m2e_fail", METAL2, 0.4, 1.2, 0.23, 1.2)
spacing_case("m2e_pass", METAL2, 0.4, 1.2, 0.24, 1.2)
spacing_case("m2e_narrow", METAL2, 0.39, 1.2, 0.23, 1.2)
spacing_case("m5e_fail", METAL5, 0.4, 1.2, 0.23, 1.2)
spacing_case("m3f_fail", METAL3, 10.01, 10.2, 0.59, 10.2)
spacing_case("tm2_fail", TOPMETAL2, 5.01, 50.2, 4.99, 50.2, neighbor=2.0)
spacing_case("tm2_pass", TOPMETAL2, 5.01, 50.2, 5.0, 50.2, neighbor=2.0)
spacing_case("tm2_narrow", TOPMETAL2, 5.0, 50.2, 4.99, 50.2, neighbor=2.0)
spacing_case("tm2_short", TOPMETAL2, 5.01, 50.0, 4.99, 50.0, neighbor=2.0)
spacing_case("tm2_inductor", TOPMETAL2, 5.01, 50.2, 4.99, 50.2, neighbor=2.0, extra=[(IND, -1, -1, 51.2, 6)])

# Write layouts that leave a rule nothing to measure
write("no_activ", [(METAL1, 0, 0, 5, 0.2)])
write("no_metal", QUIET_ACTIVE)

# Write a garbled file and a truncated stream
with open(os.path.join(folder, "garbled.gds"), "w") as stream:
    stream.write("this is a text file, not a layout\n")
with open(os.path.join(folder, "m1e_pass.gds"), "rb") as stream:
    head = stream.read(120)
with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
    stream.write(head)
print("rule_layouts: wrote garbled.gds and truncated.gds")
