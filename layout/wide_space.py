# ============================================================================
# wide_space.py   Space beside wide metal lines, checked edge to edge
# ============================================================================
#
# klayout -zz -r layout/wide_space.py -rd gds=FILE -rd top=CELL
#
# The kit's deck checks these rules as a separation between a layer and its
# own wide part, with shielding on. A wide line's edge then shields itself,
# because the wide part's edge lies on it, and a violation beside a wide
# plate goes unreported. Here the same rules run without shielding.

import json
import os
import sys

import pya

# ---------------------------------------------------------------- rules
# name, layer, keys of space, width and parallel run in the kit's rule table
RULES = [
    ("M1.e",   (8, 0),   "M1_e",   "M1_e_w",   "M1_e_cr"),
    ("M1.f",   (8, 0),   "M1_f",   "M1_f_w",   "M1_f_cr"),
    ("M2.e",   (10, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M2.f",   (10, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("M3.e",   (30, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M3.f",   (30, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("M4.e",   (50, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M4.f",   (50, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("M5.e",   (67, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M5.f",   (67, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("TM2.bR", (134, 0), "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]
INDUCTOR = (27, 0)
TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def fail(message):
    print(f"wide_space: {message}")
    sys.exit(2)


# ---------------------------------------------------------------- inputs
gds = globals().get("gds")
top_name = globals().get("top")
if not gds or not top_name:
    fail("needs -rd gds=FILE -rd top=CELL")
if not os.path.isfile(gds):
    fail(f"no layout {gds}")
table_path = os.path.join(os.environ.get("PDK_ROOT", ""), TABLE)
if not os.path.isfile(table_path):
    fail(f"no rule table {table_path}")
with open(table_path) as handle:
    table = json.load(handle)
table = table.get("drc_rules", table)

layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
cell = layout.cell(top_name)
if cell is None:
    fail(f"no cell {top_name} in {gds}")


def um(value):
    return int(round(value / layout.dbu))


def region(number):
    index = layout.find_layer(*number)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------- check
total = 0
inductor = region(INDUCTOR)
for name, number, space_key, width_key, run_key in RULES:
    try:
        space, width, run = (float(table[key]) for key in (space_key, width_key, run_key))
    except (KeyError, TypeError, ValueError):
        fail(f"rule table has no value for {name}")
    metal = region(number)
    if name.startswith("TM2"):
        metal = metal - inductor
    wide = metal.sized(-um(width / 2)).sized(um(width / 2))
    pairs = metal.separation_check(wide, um(space), False, pya.Region.Projection, None,
                                   um(run) + 1, None, False)
    places = sorted({(round(pair.bbox().center().x * layout.dbu, 2), round(pair.bbox().center().y * layout.dbu, 2))
                     for pair in pairs.each()})
    total += len(places)
    where = ", ".join(f"({x:g}, {y:g})" for x, y in places)
    print(f"{name:7s} {len(places):3d}  space {space:g} um beside lines wider than {width:g} um over runs of more than {run:g} um"
          + (f"  at {where}" if where else ""))

print(f"wide_space_errors = {total}")
sys.exit(1 if total else 0)
