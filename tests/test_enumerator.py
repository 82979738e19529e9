import json
import re
import subprocess

import pytest

import request as engine
from conftest import ROOT

ENUMERATOR = ROOT / "build/engine/agmat-enumerate"


def enumerate_cell(tmp_path, req, width, *options):
    path = tmp_path / "request.json"
    path.write_text(json.dumps(req))
    return subprocess.run([str(ENUMERATOR), str(path), str(width), *options], cwd=ROOT, capture_output=True, text=True)


def outcomes(text):
    return dict(re.findall(r"placement (\S+): (routed|refuted|given up)", text))


def test_the_inverter_is_confirmed_at_four_sites_and_refused_at_five(tmp_path):
    req = engine.library_request("INV_X1")
    assert enumerate_cell(tmp_path, req, 4).returncode == 0
    # At five sites the four-site layout is a legal one narrower than the width given.
    five = enumerate_cell(tmp_path, req, 5)
    assert five.returncode == 1
    assert "INV_X1: a legal layout at 4 sites, narrower than 5" in five.stdout


def test_a_search_that_reaches_its_node_limit_fails(tmp_path):
    done = enumerate_cell(tmp_path, engine.library_request("INV_X1"), 5, "--nodes", "10")
    assert done.returncode == 3
    assert "reached its limit of 10 nodes at 4 sites" in done.stdout


@pytest.mark.parametrize("args", [["no_such_request.json", "4"], ["REQUEST", "four"], ["REQUEST", "4", "--nodes"]])
def test_bad_input_fails_with_its_usage(tmp_path, args):
    path = tmp_path / "request.json"
    path.write_text(json.dumps(engine.library_request("INV_X1")))
    args = [str(path) if a == "REQUEST" else a for a in args]
    done = subprocess.run([str(ENUMERATOR), *args], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr


def test_a_garbled_netlist_fails(tmp_path):
    req = engine.library_request("INV_X1")
    req["netlist"] = "tests/cases/engine/garbled.spice"
    done = enumerate_cell(tmp_path, req, 4)
    assert done.returncode == 2
    assert done.stderr.startswith("agmat-enumerate: ")


# Each pruning rule against the search without it, on the inverter's four placements at four sites.
# A placement counts where both searches end within the tries; the others are given up by both or
# by the one without the rule, and say nothing about the rule.
@pytest.mark.parametrize("rule", ["--no-cuts", "--no-distances"])
def test_each_pruning_rule_keeps_every_outcome_of_the_search_without_it(tmp_path, rule):
    req = engine.library_request("INV_X1")
    tries = ["--all", "--tries", "600000"]
    pruned = outcomes(enumerate_cell(tmp_path, req, 4, *tries).stdout)
    plain = outcomes(enumerate_cell(tmp_path, req, 4, *tries, rule).stdout)
    assert len(pruned) == len(plain) == 4
    ended = [p for p in pruned if pruned[p] != "given up" and plain[p] != "given up"]
    assert len(ended) >= 2, (pruned, plain)
    for p in ended:
        assert pruned[p] == plain[p], p
    for p in pruned:
        if plain[p] != "given up":
            assert pruned[p] != "given up", (p, "the pruned search gave up where the plain one ended")


def test_a_request_for_another_kit_fails(tmp_path):
    req = engine.library_request("INV_X1")
    req["kit"] = "nokit"
    done = enumerate_cell(tmp_path, req, 4)
    assert done.returncode == 2
    assert "kit" in done.stderr
