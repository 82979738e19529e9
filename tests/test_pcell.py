import json
import os
import subprocess

import pytest

import request as engine
from conftest import ROOT

STACK2 = "tests/cases/engine/stack2.spice"


def call(tmp_path, parameters):
    """One PCell call through klayout -zz: what it drew, and what KLayout printed."""
    out = tmp_path / "drawn.json"
    environment = {**os.environ, "KLAYOUT_PATH": os.environ.get("KLAYOUT_PATH", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")}
    done = subprocess.run(["klayout", "-zz", "-r", "tests/pcell_call.py", "-rd", f"parameters={json.dumps(parameters)}", "-rd", f"out={out}"],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    return json.loads(out.read_text()), done.stdout + done.stderr


def test_a_netlist_that_sizing_toml_does_not_list_is_drawn_as_the_engine_answers(tmp_path):
    parameters = {"netlist": STACK2, "drive": 1.0, "ratio": 1.5, "stack": 1.0}
    drawn, printed = call(tmp_path, parameters)
    assert "ERROR" not in printed
    result = engine.solve(engine.parameter_request(parameters))
    assert result["cell"] == "STACK2"
    assert "STACK2" not in engine.settings()[1]["cell"]
    assert sorted(drawn["shapes"]) == sorted([*s["gds"], *s["rect"]] for s in result["shapes"])
    assert sorted(drawn["labels"]) == sorted([*l["gds"], l["text"], l["x"], l["y"]] for l in result["labels"])
    assert drawn["other"] == 0
    assert len(drawn["shapes"]) > 50


@pytest.mark.parametrize("change, message", [
    ({"cell_name": "MY_NAND2"}, f"{STACK2} holds .subckt STACK2, not MY_NAND2"),
    ({"space": "diagonal"}, f"{STACK2}: the placement space is free or aligned, not 'diagonal'"),
    ({"netlist": "tests/cases/engine/missing.spice"}, "tests/cases/engine/missing.spice: no such netlist"),
    ({"netlist": "tests/cases/engine/two_cells.spice"}, "tests/cases/engine/two_cells.spice:6: a second .subckt (TWO_B)"),
    ({"netlist": "tests/cases/engine/no_subckt.spice"}, "tests/cases/engine/no_subckt.spice: no .subckt found"),
])
def test_a_call_that_can_not_be_drawn_names_the_netlist_and_draws_nothing(tmp_path, change, message):
    drawn, printed = call(tmp_path, {"netlist": STACK2, "drive": 1.0, "ratio": 1.5, "stack": 1.0, **change})
    assert message in printed
    assert drawn["shapes"] == [] and drawn["labels"] == [] and drawn["other"] == 0
