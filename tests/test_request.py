import json
import subprocess

import pytest

import request as engine
from conftest import ROOT


def test_cache_key_follows_the_rule_table(project):
    req = engine.library_request("INV_X1", root=project)
    key = engine.cache_key(req, project)
    assert engine.cache_key(req, project) == key
    rules = project / "engine/rules/sg13g2.json"
    table = json.loads(rules.read_text())
    for rule in table["rules"]:
        if rule["name"] == "M1.b":
            rule["value"] = 0.17
    rules.write_text(json.dumps(table))
    assert engine.cache_key(req, project) != key


def test_cache_key_follows_the_template(project):
    req = engine.library_request("INV_X1", root=project)
    key = engine.cache_key(req, project)
    schematic = engine.run("schematic", req, project)
    path = project / "engine/template/agmat12t.json"
    template = json.loads(path.read_text())
    template["slot_pitch"] = 0.38
    path.write_text(json.dumps(template))
    # The sized netlist stays as it was, so only the template itself can change the key.
    assert engine.run("schematic", req, project) == schematic
    assert engine.cache_key(req, project) != key


def test_cache_key_follows_the_sizing_and_the_binary(project):
    req = engine.library_request("INV_X1", root=project)
    key = engine.cache_key(req, project)
    assert engine.cache_key(engine.library_request("INV_X1", ratio=1.8, root=project), project) != key
    with open(project / "build/engine/agmat", "ab") as binary:
        binary.write(b"\0")
    assert engine.cache_key(req, project) != key


def test_a_cell_without_sizing_is_refused(project):
    with pytest.raises(engine.EngineError, match=r"\[cell.UNSIZED_X1\]"):
        engine.library_request("UNSIZED_X1", root=project)


def test_a_cell_without_a_placement_space_is_refused(project):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('space = "free"', 'space = "diagonal"', 1))
    with pytest.raises(engine.EngineError, match=r"\[cell.INV_X1\] needs space"):
        engine.library_request("INV_X1", root=project)


def test_cache_key_follows_the_placement_space(project):
    req = engine.library_request("NAND2_X1", root=project)
    key = engine.cache_key(req, project)
    assert engine.cache_key({**req, "space": "aligned"}, project) != key


def test_groups_that_are_no_lists_of_device_names_are_refused(project):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', '[cell.NAND2_X1]\ngroups = ["MN1 MP1"]\n', 1))
    with pytest.raises(engine.EngineError, match=r"\[cell.NAND2_X1\] groups must be lists of device names"):
        engine.library_request("NAND2_X1", root=project)
    assert engine.library_request("INV_X1", root=project)["groups"] == []


def test_a_step_on_an_unknown_solver_is_refused(project):
    path = project / "engine/engine.toml"
    text = path.read_text()
    path.write_text(text.replace('route = "smt"', 'route = "maxsat"', 1))
    with pytest.raises(engine.EngineError, match=r"solver route must be \"smt\" or \"sat\", not 'maxsat'"):
        engine.library_request("INV_X1", root=project)
    path.write_text(text.replace('route = "smt"', 'routing = "smt"', 1))
    with pytest.raises(engine.EngineError, match=r"solver has no step 'routing'"):
        engine.library_request("INV_X1", root=project)


def test_cache_key_follows_the_solver(project):
    req = engine.library_request("INV_X1", root=project)
    key = engine.cache_key(req, project)
    assert engine.cache_key({**req, "solver": {**req["solver"], "route": "sat"}}, project) != key


def test_cache_key_follows_the_groups(project):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', '[cell.NAND2_X1]\ngroups = [["MN1", "MP1"], ["MN2", "MP2"]]\n', 1))
    req = engine.library_request("NAND2_X1", root=project)
    key = engine.cache_key(req, project)
    assert engine.cache_key({**req, "groups": req["groups"][::-1]}, project) != key


def test_a_missing_binary_is_refused(project):
    (project / "build/engine/agmat").unlink()
    with pytest.raises(engine.EngineError, match="run make"):
        engine.run("schematic", engine.library_request("INV_X1", root=project), project)


def run_agmat(project, req):
    path = project / "request.json"
    path.write_text(json.dumps(req))
    return subprocess.run([str(project / "build/engine/agmat"), "solve", str(path)], cwd=project, capture_output=True, text=True)


def test_the_engine_refuses_a_step_on_an_unknown_solver(project):
    req = engine.library_request("INV_X1", root=project)
    req["solver"]["optimise"] = "lp"
    done = run_agmat(project, req)
    assert done.returncode == 1
    assert "unknown solver 'lp' for the optimise step" in done.stderr


def test_an_unsatisfiable_solve_exits_non_zero_naming_the_cell(project):
    req = engine.library_request("INV_X1", root=project)
    req["max_sites"] = 3
    done = run_agmat(project, req)
    assert done.returncode == 1
    assert "agmat: INV_X1: width: no layout up to 3 sites: the lower bound is 4 sites" in done.stderr


@pytest.mark.parametrize("cell, rlimit, width", [("INV_X1", 1, 4), ("NAND2_X1", 20000, 6)])
def test_an_exhausted_width_exits_non_zero_naming_the_cell_and_the_width(project, cell, rlimit, width):
    req = engine.library_request(cell, root=project)
    req["rlimit"] = rlimit
    done = run_agmat(project, req)
    assert done.returncode == 1
    assert f"agmat: {cell}: width {width} sites: exhausted after" in done.stderr
    assert "neither found nor refuted" in done.stderr
    assert done.stdout == ""


def test_the_kit_nokit_is_refused(project):
    req = engine.library_request("INV_X1", root=project)
    req["kit"] = "nokit"
    done = run_agmat(project, req)
    assert done.returncode == 1
    assert "kit 'nokit'" in done.stderr


def test_a_garbled_request_is_refused(project):
    path = project / "request.json"
    path.write_text("{\"cell\": ")
    done = subprocess.run([str(project / "build/engine/agmat"), "solve", str(path)], cwd=project, capture_output=True, text=True)
    assert done.returncode == 1
    assert "request.json" in done.stderr


def test_the_z3_header_check_fails_on_an_empty_folder(tmp_path):
    done = subprocess.run(["make", "-C", str(ROOT / "engine"), "check-z3", f"Z3_DIR={tmp_path}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no z3++.h and libz3.so" in done.stderr


def test_a_request_for_any_netlist_needs_no_entry_in_sizing_toml(project):
    sizing = project / "cells/sizing.toml"
    text = sizing.read_text()
    sizing.write_text(text[:text.index("[cell.")])
    req = engine.request(ROOT / "tests/cases/engine/stack2.spice", ratio=1.5, root=project)
    assert req["cell"] == "" and req["space"] == "free" and req["groups"] == []
    assert ".subckt STACK2 A B Y VDD VSS" in engine.run("schematic", req, project)
    with pytest.raises(engine.EngineError, match=r"\[cell.INV_X1\]"):
        engine.library_request("INV_X1", root=project)


def test_stages_come_from_sizing_toml_and_change_the_cache_key(project):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', '[cell.NAND2_X1]\nstages = [["MN1", "MP1"], ["MN2", "MP2"]]\n', 1))
    req = engine.library_request("NAND2_X1", root=project)
    assert req["stages"] == [["MN1", "MP1"], ["MN2", "MP2"]]
    assert req["stage_rlimit"] > 0 and req["top_rlimit"] > 0 and req["stage_checks"] > 0
    key = engine.cache_key(req, project)
    assert engine.cache_key({**req, "stages": [["MN1", "MP1", "MN2"], ["MP2"]]}, project) != key
    assert engine.cache_key({**req, "stages": []}, project) != key


def test_stages_that_are_no_lists_of_device_names_are_refused(project):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', '[cell.NAND2_X1]\nstages = ["MN1 MP1"]\n', 1))
    with pytest.raises(engine.EngineError, match=r"\[cell.NAND2_X1\] stages must be lists of device names"):
        engine.library_request("NAND2_X1", root=project)
    with pytest.raises(engine.EngineError, match="stages must be lists of device names"):
        engine.request(ROOT / "cells/INV_X1.spice", stages=[["MN"], []])


def test_metal2_across_comes_from_sizing_toml_and_changes_the_cache_key(project):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', '[cell.NAND2_X1]\nmetal2_across = [2, 9]\n', 1))
    req = engine.library_request("NAND2_X1", root=project)
    assert req["metal2_across"] == [2, 9]
    assert engine.library_request("INV_X1", root=project)["metal2_across"] == []
    key = engine.cache_key(req, project)
    assert engine.cache_key({**req, "metal2_across": [2]}, project) != key


@pytest.mark.parametrize("value", ['"2 9"', '[2.5]', '[true]'])
def test_metal2_across_that_is_no_list_of_track_numbers_is_refused(project, value):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', f'[cell.NAND2_X1]\nmetal2_across = {value}\n', 1))
    with pytest.raises(engine.EngineError, match=r"\[cell.NAND2_X1\] metal2_across must be a list of track numbers"):
        engine.library_request("NAND2_X1", root=project)


@pytest.mark.parametrize("track", [0, 4, 5, 6, 12])
def test_the_engine_refuses_metal2_across_off_the_diffusion_bands(project, track):
    req = engine.request(ROOT / "cells/INV_X1.spice", "INV_X1", root=project, metal2_across=[track])
    with pytest.raises(engine.EngineError, match=f"INV_X1: request: metal2_across names track {track}: Metal2 runs across only on a track inside a diffusion band"):
        engine.run("schematic", req, project)


def test_trunks_come_from_sizing_toml_and_change_the_cache_key(project):
    req = engine.library_request("DFFR_X1", root=project)
    assert req["trunks"] == [{"net": "CLK", "tracks": [1, 9, 10]}, {"net": "cn", "tracks": [1, 9, 10]}]
    assert engine.library_request("INV_X1", root=project)["trunks"] == []
    parameters = engine.library_parameters("DFFR_X1", project)
    assert parameters["trunks"] == ["CLK 1 9 10", "cn 1 9 10"]
    assert engine.parameter_request(parameters, project)["trunks"] == req["trunks"]
    key = engine.cache_key(req, project)
    assert engine.cache_key({**req, "trunks": [{"net": "CLK", "tracks": [1, 9]}]}, project) != key


@pytest.mark.parametrize("value", ['["CLK"]', '{CLK = 1}', '{CLK = [1.5]}', '{CLK = [true]}'])
def test_trunks_that_are_no_table_of_track_lists_are_refused(project, value):
    sizing = project / "cells/sizing.toml"
    sizing.write_text(sizing.read_text().replace('[cell.NAND2_X1]\n', f'[cell.NAND2_X1]\ntrunks = {value}\n', 1))
    with pytest.raises(engine.EngineError, match=r"\[cell.NAND2_X1\] trunks must be a table of nets, each with a list of track numbers"):
        engine.library_request("NAND2_X1", root=project)


@pytest.mark.parametrize("trunks", [["CLK"], ["CLK one"], ["CLK 1", "CLK 9"], [""]])
def test_a_trunk_parameter_that_is_no_net_and_tracks_is_refused(project, trunks):
    with pytest.raises(engine.EngineError, match="a trunk is a net that no other trunk names, then its tracks, as 'CLK 1 9 10'"):
        engine.parameter_request({"netlist": str(ROOT / "cells/DFFR_X1.spice"), "trunks": trunks}, project)


def test_the_engine_refuses_a_trunk_on_a_cell_without_stages(project):
    req = engine.request(ROOT / "cells/NAND2_X1.spice", "NAND2_X1", root=project, metal2_across=[9], trunks={"A": [9]})
    with pytest.raises(engine.EngineError, match="NAND2_X1: trunks: a trunk runs from stage to stage, and the request declares no stages"):
        engine.run("solve", req, project)


def test_the_engine_refuses_a_trunk_net_that_crosses_few_seams(project):
    req = engine.library_request("DFFR_X1", root=project)
    req["trunks"] = [{"net": "RESET_B", "tracks": [9]}]
    with pytest.raises(engine.EngineError, match="DFFR_X1: stages: the trunk of RESET_B crosses 2 of the 5 seams, fewer than half"):
        engine.run("solve", req, project)
