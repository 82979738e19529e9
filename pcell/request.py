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


def sizing_of(cell, sizing):
    try:
        return dict(sizing["cell"][cell])
    except KeyError:
        raise EngineError(f"cells/sizing.toml has no [cell.{cell}]") from None


def space_of(cell, sizing):
    value = sizing_of(cell, sizing).get("space")
    if value not in ("free", "aligned"):
        raise EngineError(f"cells/sizing.toml: [cell.{cell}] needs space = \"free\" or \"aligned\"")
    return value


def groups_of(cell, sizing):
    value = sizing_of(cell, sizing).get("groups", [])
    if not isinstance(value, list) or not all(isinstance(g, list) and g and all(isinstance(d, str) for d in g) for g in value):
        raise EngineError(f"cells/sizing.toml: [cell.{cell}] groups must be lists of device names")
    return value


def request(cell, netlist=None, drive=None, ratio=None, stack=None, root=ROOT):
    """The request for one cell; drive, ratio and stack default to cells/sizing.toml. With no cell,
    a request for the template alone."""
    engine, sizing = settings(root)
    if cell is None:
        cell, drive, ratio, stack = "template", 1, 1, 1
    given = sizing_of(cell, sizing) if None in (drive, ratio, stack) else {}
    values = {"drive": drive if drive is not None else given["drive"],
              "ratio": ratio if ratio is not None else given["ratio"],
              "stack": stack if stack is not None else given["stack"]}
    return {
        "cell": cell,
        "netlist": str(netlist or f"cells/{cell}.spice"),
        "kit": engine["kit"],
        "rules": engine["rules"],
        "template": engine["template"],
        "sizing": {**{key: float(value) for key, value in values.items()},
                   "base_width": float(sizing["base"]["width"]), "length": float(sizing["base"]["length"])},
        "space": "free" if cell == "template" else space_of(cell, sizing),
        "rlimit": int(engine["rlimit"]),
        "shrink_rlimit": int(engine["shrink_rlimit"]),
        "optimise_rlimit": int(engine["optimise_rlimit"]),
        "seed": int(engine["seed"]),
        "max_sites": int(engine.get("max_sites", 0)),
        "groups": [] if cell == "template" else groups_of(cell, sizing),
    }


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
    path = folder / f"{req['cell']}.{os.getpid()}.json"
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
    keys = ("sizing", "space", "rlimit", "shrink_rlimit", "optimise_rlimit", "seed", "kit", "max_sites", "groups")
    digest.update(json.dumps({key: req[key] for key in keys}, sort_keys=True).encode())
    for part in (binary(root), root / req["rules"], root / req["template"]):
        digest.update(Path(part).read_bytes())
    return digest.hexdigest()


def solve(req, root=ROOT):
    """The engine's result for a request, from build/cache where the key is known."""
    key = cache_key(req, root)
    cached = root / "build/cache" / f"{req['cell']}-{key[:24]}.json"
    if cached.is_file():
        return json.loads(cached.read_text())
    result = json.loads(run("solve", req, root))
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(f".{os.getpid()}.part")
    partial.write_text(json.dumps(result))
    partial.replace(cached)
    return result
