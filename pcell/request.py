"""Requests to the agmat engine, with the layout cache in build/cache."""

import hashlib
import json
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class EngineError(RuntimeError):
    pass


def settings(root=ROOT):
    with open(root / "engine/engine.toml", "rb") as f:
        engine = tomllib.load(f)
    with open(root / "cells/sizing.toml", "rb") as f:
        sizing = tomllib.load(f)
    return engine, sizing


SPACES = ("free", "aligned")
STEPS = ("place", "route", "optimise")
BACKENDS = ("smt", "sat")


def sizing_of(cell, sizing):
    try:
        return dict(sizing["cell"][cell])
    except KeyError:
        raise EngineError(f"cells/sizing.toml has no [cell.{cell}]") from None


def space_of(cell, sizing):
    value = sizing_of(cell, sizing).get("space")
    if value not in SPACES:
        raise EngineError(f"cells/sizing.toml: [cell.{cell}] needs space = \"free\" or \"aligned\"")
    return value


def device_lists_of(cell, sizing, key):
    """A cell's `groups` or `stages` in cells/sizing.toml: lists of device names, none by default."""
    value = sizing_of(cell, sizing).get(key, [])
    if not isinstance(value, list) or not all(isinstance(g, list) and g and all(isinstance(d, str) for d in g) for g in value):
        raise EngineError(f"cells/sizing.toml: [cell.{cell}] {key} must be lists of device names")
    return value


def metal2_across_of(cell, sizing):
    """A cell's `metal2_across` in cells/sizing.toml: Metal1 track numbers, none by default."""
    value = sizing_of(cell, sizing).get("metal2_across", [])
    if not isinstance(value, list) or not all(isinstance(k, int) and not isinstance(k, bool) for k in value):
        raise EngineError(f"cells/sizing.toml: [cell.{cell}] metal2_across must be a list of track numbers")
    return value


def trunks_of(cell, sizing):
    """A cell's `trunks` in cells/sizing.toml: a table of nets, each with the Metal1 tracks its trunk
    may take; none by default."""
    value = sizing_of(cell, sizing).get("trunks", {})
    if not isinstance(value, dict) or not all(
            isinstance(tracks, list) and all(isinstance(k, int) and not isinstance(k, bool) for k in tracks) for tracks in value.values()):
        raise EngineError(f"cells/sizing.toml: [cell.{cell}] trunks must be a table of nets, each with a list of track numbers")
    return value


def solvers(engine):
    """The z3 core of each step, from `solver` in engine/engine.toml; smt where none is given."""
    given = engine.get("solver", {})
    for step, core in given.items():
        if step not in STEPS:
            raise EngineError(f"engine/engine.toml: solver has no step '{step}', only {', '.join(STEPS)}")
        if core not in BACKENDS:
            raise EngineError(f"engine/engine.toml: solver {step} must be \"smt\" or \"sat\", not {core!r}")
    return {step: given.get(step, "smt") for step in STEPS}


def request(netlist, cell="", drive=1.0, ratio=1.75, stack=1.0, space="free", groups=(), root=ROOT, stages=(), metal2_across=(), trunks=None):
    """The request for one netlist, sized as given. An empty cell name takes the netlist's .subckt.
    A relative netlist path is taken from the current folder. Stages, where given, are lists of
    device names, solved side by side in their order. metal2_across lists the Metal1 tracks on which
    the cell's Metal2 may also run across the columns. trunks maps each net of a cell in stages that
    runs on a Metal2 trunk to the tracks the trunk may take."""
    engine, sizing = settings(root)
    path = Path(netlist)
    if not path.is_absolute():
        path = Path.cwd() / path
    if not path.is_file():
        raise EngineError(f"{netlist}: no such netlist")
    if space not in SPACES:
        raise EngineError(f"{netlist}: the placement space is free or aligned, not '{space}'")
    groups = [list(g) for g in groups]
    if not all(g and all(isinstance(d, str) and d for d in g) for g in groups):
        raise EngineError(f"{netlist}: guide groups must be lists of device names")
    stages = [list(g) for g in stages]
    if not all(g and all(isinstance(d, str) and d for d in g) for g in stages):
        raise EngineError(f"{netlist}: stages must be lists of device names")
    metal2_across = list(metal2_across)
    if not all(isinstance(k, int) and not isinstance(k, bool) for k in metal2_across):
        raise EngineError(f"{netlist}: metal2_across must be a list of track numbers")
    try:
        trunks = dict(trunks or {})
    except (TypeError, ValueError):
        raise EngineError(f"{netlist}: trunks must map nets to lists of track numbers") from None
    if not all(isinstance(net, str) and net and isinstance(tracks, (list, tuple)) and
               all(isinstance(k, int) and not isinstance(k, bool) for k in tracks) for net, tracks in trunks.items()):
        raise EngineError(f"{netlist}: trunks must map nets to lists of track numbers")
    return {
        "cell": cell,
        "netlist": str(path),
        "kit": engine["kit"],
        "rules": engine["rules"],
        "template": engine["template"],
        "sizing": {"drive": float(drive), "ratio": float(ratio), "stack": float(stack),
                   "base_width": float(sizing["base"]["width"]), "length": float(sizing["base"]["length"])},
        "space": space,
        "rlimit": int(engine["rlimit"]),
        "shrink_rlimit": int(engine["shrink_rlimit"]),
        "optimise_rlimit": int(engine["optimise_rlimit"]),
        "seed": int(engine["seed"]),
        "max_sites": int(engine.get("max_sites", 0)),
        "groups": groups,
        "stages": stages,
        "stage_rlimit": int(engine["stage_rlimit"]),
        "top_rlimit": int(engine["top_rlimit"]),
        "stage_checks": int(engine["stage_checks"]),
        "metal2_across": metal2_across,
        "trunks": [{"net": net, "tracks": list(tracks)} for net, tracks in trunks.items()],
        "solver": solvers(engine),
    }


def library_parameters(cell, root=ROOT):
    """The PCell parameters of a library cell, from cells/sizing.toml."""
    _, sizing = settings(root)
    given = sizing_of(cell, sizing)
    return {"netlist": str(root / "cells" / f"{cell}.spice"), "cell_name": cell, "drive": float(given["drive"]),
            "ratio": float(given["ratio"]), "stack": float(given["stack"]), "space": space_of(cell, sizing),
            "groups": [" ".join(g) for g in device_lists_of(cell, sizing, "groups")],
            "stages": [" ".join(g) for g in device_lists_of(cell, sizing, "stages")],
            "metal2_across": metal2_across_of(cell, sizing),
            "trunks": [" ".join([net, *map(str, tracks)]) for net, tracks in trunks_of(cell, sizing).items()]}


def parameter_request(parameters, root=ROOT):
    """The request for a set of PCell parameters; a group or a stage is a string of device names, and
    a trunk a net followed by its tracks ("CLK 1 9 10")."""
    values = {"cell_name": "", "drive": 1.0, "ratio": 1.75, "stack": 1.0, "space": "free", "groups": [], "stages": [], "metal2_across": [],
              "trunks": [], **parameters}
    try:
        tracks = [int(k) for k in values["metal2_across"]]
    except (TypeError, ValueError):
        raise EngineError(f"{values['netlist']}: metal2_across must be track numbers, not {values['metal2_across']!r}") from None
    trunks = {}
    for given in values["trunks"]:
        words = str(given).split()
        try:
            if len(words) < 2 or words[0] in trunks:
                raise ValueError
            trunks[words[0]] = [int(k) for k in words[1:]]
        except ValueError:
            raise EngineError(f"{values['netlist']}: a trunk is a net that no other trunk names, then its tracks, as 'CLK 1 9 10', "
                              f"not {given!r}") from None
    return request(values["netlist"], values["cell_name"], values["drive"], values["ratio"], values["stack"], values["space"],
                   [str(g).split() for g in values["groups"]], root, [str(g).split() for g in values["stages"]], tracks, trunks)


def library_request(cell, root=ROOT, **changes):
    """The request for a library cell, with its sizing, space and groups from cells/sizing.toml and
    any of drive, ratio and stack changed."""
    return parameter_request({**library_parameters(cell, root), **changes}, root)


def template_request(root=ROOT):
    """A request for the row template alone."""
    return request(root / "cells/FILL.spice", "FILL", root=root)


def binary(root=ROOT):
    engine, _ = settings(root)
    path = root / engine["binary"]
    if not path.is_file():
        raise EngineError(f"{path} is missing: run make")
    return path


def run(command, req, root=ROOT):
    """Run `agmat COMMAND` on a request; an engine failure raises with its message."""
    folder = root / "build/requests"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{req['cell'] or 'cell'}.{os.getpid()}.json"
    path.write_text(json.dumps(req, indent=1))
    try:
        done = subprocess.run([str(binary(root)), command, str(path)], cwd=root, capture_output=True, text=True)
    finally:
        path.unlink(missing_ok=True)
    if done.returncode != 0:
        raise EngineError(done.stderr.strip() or f"agmat {command} exited with {done.returncode}")
    return done.stdout


def cache_key(req, root=ROOT):
    """A hash of the sized netlist, the sizing, the agmat binary, the rule table and the template."""
    digest = hashlib.sha256()
    digest.update(run("schematic", req, root).encode())
    keys = ("sizing", "space", "rlimit", "shrink_rlimit", "optimise_rlimit", "seed", "kit", "max_sites", "groups", "stages", "stage_rlimit",
            "top_rlimit", "stage_checks", "metal2_across", "trunks", "solver")
    digest.update(json.dumps({key: req[key] for key in keys}, sort_keys=True).encode())
    for part in (binary(root), root / req["rules"], root / req["template"]):
        digest.update(Path(part).read_bytes())
    return digest.hexdigest()


def solve(req, root=ROOT):
    """The engine's result for a request, from build/cache where the key is known."""
    key = cache_key(req, root)
    cached = root / "build/cache" / f"{req['cell'] or 'cell'}-{key[:24]}.json"
    if cached.is_file():
        return json.loads(cached.read_text())
    result = json.loads(run("solve", req, root))
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(f".{os.getpid()}.part")
    partial.write_text(json.dumps(result))
    partial.replace(cached)
    return result
