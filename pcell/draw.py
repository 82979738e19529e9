"""klayout -zz -r pcell/draw.py -rd cell=NAME -rd out=FILE.gds [-rd lef=FILE.lef] [-rd schematic=FILE.spice]
klayout -zz -r pcell/draw.py -rd netlist=FILE [-rd cell=NAME] [-rd drive=D] [-rd ratio=R] [-rd stack=S] [-rd space=free|aligned]
    [-rd stages="MN1 MP1;MN2 MP2"] [-rd metal2_across="2 3 9"] [-rd trunks="CLK 1 9 10;cn 1 9 10"] -rd out=FILE.gds ...

Places the AGMAT PCell for one library cell, with its sizing, space, groups, stages, metal2_across
and trunks from cells/sizing.toml, or for any netlist with the sizing given (stages and trunks
separated by semicolons), converts it to a static cell of the cell's name and writes the GDS, and
where asked the engine's LEF and the sized schematic (the LVS reference).
"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agmat_lib  # noqa: E402,F401  registers the library
import request as engine  # noqa: E402


def parameters_given(given):
    if "netlist" not in given:
        return engine.library_parameters(given["cell"])
    parameters = {"netlist": given["netlist"], "cell_name": given.get("cell", "")}
    for name in ("drive", "ratio", "stack"):
        if name in given:
            try:
                parameters[name] = float(given[name])
            except ValueError:
                raise engine.EngineError(f"{given['netlist']}: {name} '{given[name]}' is not a number") from None
    if "space" in given:
        parameters["space"] = given["space"]
    if "stages" in given:
        parameters["stages"] = [stage.strip() for stage in given["stages"].split(";")]
        if not all(parameters["stages"]):
            raise engine.EngineError(f"{given['netlist']}: an empty stage in '{given['stages']}'")
    if "metal2_across" in given:
        parameters["metal2_across"] = given["metal2_across"].split()
    if given.get("trunks", "").strip():
        parameters["trunks"] = [trunk.strip() for trunk in given["trunks"].split(";")]
    return parameters


def main(given):
    if not pya.Technology.has_technology("sg13g2"):
        raise SystemExit("draw: KLayout has no sg13g2 technology; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    if "out" not in given or not ("cell" in given or "netlist" in given):
        raise SystemExit(__doc__.strip())
    parameters = parameters_given(given)

    # Solve first, so that an engine failure ends the run with its own message and exit code.
    result = engine.solve(engine.parameter_request(parameters))
    name = result["cell"]

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell("AgmatCell", "AGMAT", parameters)
    if variant is None:
        raise SystemExit("draw: the AGMAT library has no PCell AgmatCell")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    if static.bbox().empty():
        raise SystemExit(f"draw: the PCell drew nothing for {name}")

    out = given["out"]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    # No timestamps in the GDS header, so that a rebuilt cell is byte-equal to the last.
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(static.cell_index())
    layout.write(out, options)
    for view, text in (("lef", result["lef"]), ("schematic", result["schematic"])):
        if view in given:
            Path(given[view]).parent.mkdir(parents=True, exist_ok=True)
            Path(given[view]).write_text(text)
    print(f"draw: {name}: {result['sites']} sites, written to {out}")


try:
    main({key: globals()[key] for key in ("cell", "netlist", "drive", "ratio", "stack", "space", "stages", "metal2_across", "trunks", "out", "lef",
                                          "schematic")
          if key in globals()})
except engine.EngineError as error:
    print(f"draw: {error}", file=sys.stderr)
    sys.exit(1)
