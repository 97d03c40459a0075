# ============================================================================
# wide_space_case.py   Layouts of rectangle lists for the spacing tests
# ============================================================================
#
# klayout -zz -r tests/wide_space_case.py -rd cases=LIST,LIST -rd out=FOLDER

import os

import pya

for case in cases.split(","):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in open(case):
        words = line.split("#")[0].split()
        if not words:
            continue
        layer, x1, y1, x2, y2 = int(words[0]), *map(float, words[1:])
        cell.shapes(layout.layer(layer, 0)).insert(pya.DBox(x1, y1, x2, y2))
    name = os.path.splitext(os.path.basename(case))[0]
    layout.write(os.path.join(out, name + ".gds"))
