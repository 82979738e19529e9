"""klayout -zz -r tests/pcell_call.py -rd parameters=JSON -rd out=FILE.json

One AgmatCell call, as a user makes it in KLayout, and the rectangles and labels that its variant holds.
"""

import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pcell"))
import agmat_lib  # noqa: E402,F401  registers the library

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
variant = layout.create_cell("AgmatCell", "AGMAT", json.loads(parameters))  # noqa: F821  given with -rd
drawn = {"cells": layout.cells(), "shapes": [], "labels": [], "other": 0}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in variant.shapes(index).each():
        if shape.is_box():
            box = shape.box
            drawn["shapes"].append([info.layer, info.datatype, box.left, box.bottom, box.right, box.top])
        elif shape.is_text():
            text = shape.text
            drawn["labels"].append([info.layer, info.datatype, text.string, text.x, text.y])
        else:
            drawn["other"] += 1
Path(out).write_text(json.dumps(drawn))  # noqa: F821
