"""klayout -zz -r pcell/draw.py -rd cell=NAME -rd out=FILE.gds [-rd lef=FILE.lef]

Places the AGMAT PCell for one cell with its sizing from cells/sizing.toml, converts it to a static
cell of that name and writes the GDS, and the engine's LEF where asked.
"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, "pcell")
import agmat_lib  # noqa: E402,F401  registers the library
import request as engine  # noqa: E402


def main(name, out, lef=None):
    if not pya.Technology.has_technology("sg13g2"):
        raise SystemExit("draw: KLayout has no sg13g2 technology; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    _, sizing = engine.settings()
    values = engine.sizing_of(name, sizing)
    netlist = f"cells/{name}.spice"

    # Solve first, so that an engine failure ends the run with its own message and exit code.
    result = engine.solve(engine.request(name, netlist))

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell("AgmatCell", "AGMAT", {"netlist": netlist, "cell_name": name, "drive": float(values["drive"]),
                                                         "ratio": float(values["ratio"]), "stack": float(values["stack"])})
    if variant is None:
        raise SystemExit("draw: the AGMAT library has no PCell AgmatCell")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    if static.bbox().empty():
        raise SystemExit(f"draw: the PCell drew nothing for {name}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    # No timestamps in the GDS header, so that a rebuilt cell is byte-equal to the last.
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(static.cell_index())
    layout.write(out, options)
    if lef:
        Path(lef).parent.mkdir(parents=True, exist_ok=True)
        Path(lef).write_text(result["lef"])
    print(f"draw: {name}: {result['sites']} sites, written to {out}")


try:
    main(cell, out, globals().get("lef"))  # noqa: F821  given with -rd
except engine.EngineError as error:
    print(f"draw: {error}", file=sys.stderr)
    sys.exit(1)
