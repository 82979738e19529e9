"""KLayout library AGMAT: the PCell AgmatCell runs the agmat engine and draws what it returns."""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import request as engine  # noqa: E402


def draw_result(result, cell, layout):
    """Every rectangle and label of an engine result, on the layer numbers it gives."""
    for shape in result["shapes"]:
        x1, y1, x2, y2 = (value / 1000 for value in shape["rect"])
        cell.shapes(layout.layer(*shape["gds"])).insert(pya.DBox(x1, y1, x2, y2))
    for label in result["labels"]:
        cell.shapes(layout.layer(*label["gds"])).insert(pya.DText(label["text"], label["x"] / 1000, label["y"] / 1000))


class AgmatCell(pya.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("netlist", self.TypeString, "Topology netlist", default="cells/INV_X1.spice")
        self.param("cell_name", self.TypeString, "Cell name (empty: the netlist's .subckt)", default="")
        self.param("drive", self.TypeDouble, "Drive", default=1.0)
        self.param("ratio", self.TypeDouble, "Wp/Wn ratio", default=1.75)
        self.param("stack", self.TypeDouble, "Stack factor", default=1.0)
        self.param("space", self.TypeString, "Placement space", default="free", choices=[["free", "free"], ["aligned", "aligned"]])
        self.param("groups", self.TypeList, "Guide groups (device names, one group each)", default=[])
        self.param("stages", self.TypeList, "Stages, left to right (device names, one stage each)", default=[])
        self.param("metal2_across", self.TypeList, "Metal1 tracks on which Metal2 may also run across", default=[])
        self.param("trunks", self.TypeList, "Trunks of a cell in stages (a net, then its tracks, one trunk each)", default=[])

    def display_text_impl(self):
        name = self.cell_name or Path(self.netlist).stem
        return f"{name} (drive {self.drive:g}, Wp/Wn {self.ratio:g}, stack {self.stack:g}, {self.space})"

    def produce_impl(self):
        # An engine error reaches KLayout, which prints it and leaves the variant empty.
        names = ("netlist", "cell_name", "drive", "ratio", "stack", "space", "groups", "stages", "metal2_across", "trunks")
        parameters = {name: getattr(self, name) for name in names}
        draw_result(engine.solve(engine.parameter_request(parameters)), self.cell, self.layout)


class AgmatLibrary(pya.Library):

    def __init__(self):
        self.description = "AGMAT standard cells for IHP SG13G2"
        self.layout().register_pcell("AgmatCell", AgmatCell())
        self.register("AGMAT")


AgmatLibrary()
