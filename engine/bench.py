"""python3 engine/bench.py [STEP=CORE ...] CELL ... [NAME=NETLIST@STAGES[@ACROSS[@TRUNKS]] ...]

Solves each cell afresh (no cache) on one core and prints its lower bound, its width and how the
width was proved, the rlimit of each step, the placements tried and refuted, and the time. A
benchmark to hold the engine to, not a timed test. STEP=CORE runs a step (place, route or optimise)
on z3's smt or sat core in place of the one in engine/engine.toml. NAME=NETLIST@STAGES solves a
netlist in stages at the library's base sizing and stack factor 1.2, with stages as
"MN1 MP1;MN2 MP2", Metal2 across on the tracks of ACROSS ("2 3 9") and trunks as "S 1 9 10;T 9".
A cell in stages prints each width's outcome and the rlimit of each stage and of the top level,
also where the engine stops with no width.
"""

import json
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pcell"))
import request as engine  # noqa: E402


def request_for(cell):
    if "=" not in cell:
        return engine.library_request(cell)
    name, rest = cell.split("=", 1)
    netlist, stages, across, trunks = (rest.split("@") + ["", "", ""])[:4]
    if not stages:
        raise SystemExit(f"bench: {cell}: no stages after @")
    return engine.parameter_request({"netlist": str(engine.ROOT / netlist), "cell_name": name, "stack": 1.2, "stages": stages.split(";"),
                                     "metal2_across": across.split(), "trunks": [t for t in trunks.split(";") if t.strip()]})


def solve(cell, solvers):
    req = request_for(cell)
    req["solver"].update(solvers)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "request.json"
        path.write_text(json.dumps(req))
        pin = ["taskset", "-c", "0"] if shutil.which("taskset") else []
        start = time.monotonic()
        done = subprocess.run([*pin, str(engine.binary()), "solve", str(path)], cwd=engine.ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - start
    summary = json.loads(done.stdout)["summary"] if done.returncode == 0 else None
    return summary, done.stderr.strip(), seconds


def proof_status(summary):
    if not summary["proved_minimal"]:
        return "not proved"
    below = [w for w in summary["widths"] if w["sites"] < summary["sites"]]
    if not below:
        return "proved (no narrower width)"
    settled = sorted({w["outcome"] for w in below})
    return "proved (" + ", ".join(settled) + " below)"


def main(args):
    steps = [a for a in args if a.split("=", 1)[0] in engine.STEPS]
    solvers = dict(a.split("=", 1) for a in steps)
    cells = [a for a in args if a not in steps]
    if not cells:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    if solvers:
        print("solver: " + ", ".join(f"{step} {core}" for step, core in solvers.items()))
    failed = False
    print(f"{'cell':10} {'space':7} {'bound':>5} {'width':>5}  {'place':>10} {'route':>11} {'proof':>10} {'optimise':>11} "
          f"{'tried':>5} {'refuted':>7} {'seconds':>8}  proof")
    for cell in cells:
        summary, error, seconds = solve(cell, solvers)
        cell = cell.split("=")[0]
        if summary is None:
            # A cell in stages reports each width it settled before the one that stopped it.
            *reports, error = error.splitlines() or [""]
            print(f"{cell:10} failed after {seconds:.2f} s: {error}")
            for line in reports:
                print(f"{'':10} {line}")
            failed = True
            continue
        if summary["space"] == "staged":
            print_staged(cell, summary, seconds)
            continue
        spent = summary["spent"]
        found = next(w for w in summary["widths"] if w["outcome"] == "found")
        print(f"{cell:10} {summary['space']:7} {summary['lower_bound']['sites']:>5} {summary['sites']:>5}  {spent['place']:>10} "
              f"{spent['route']:>11} {spent['proof']:>10} {spent['optimise']:>11} {found['placements']:>5} {found['refuted']:>7} "
              f"{seconds:>8.2f}  {proof_status(summary)}")
        for width in summary["widths"]:
            if width["sites"] != summary["sites"] and "place_rlimit" in width:
                print(f"{'':10} {'':7} {'':>5} {width['sites']:>5}  {width['place_rlimit']:>10} {width['route_rlimit']:>11} "
                      f"{'':>10} {'':>11} {width['placements']:>5} {width['refuted']:>7} {width['seconds']:>8.2f}  {width['outcome']}")
        proof = sum(w.get("seconds", 0) for w in summary["widths"] if w["sites"] < summary["sites"])
        print(f"{'':10} seconds: place {found['place_seconds']:.2f}, route {found['route_seconds']:.2f}, proof {proof:.2f}, "
              f"optimise {summary['optimise']['seconds']:.2f}")
        objectives = ", ".join(f"{o['name']} {o['value']}{'' if o['least'] else ' (not proved least)'}"
                               for o in summary["optimise"]["objectives"])
        print(f"{'':10} optimise: {objectives}")
    return 1 if failed else 0


def print_staged(cell, summary, seconds):
    bound = summary["lower_bound"]
    print(f"{cell:10} staged  {bound['staged']['sites']:>5} {summary['sites']:>5}  top {summary['spent']['top']}, "
          f"optimise {summary['spent']['optimise']}, {seconds:.2f} s; the cell's own bound {bound['cell']['sites']} sites; "
          f"{'proved' if summary['proved_minimal'] else 'not proved'} in the staged space")
    for width in summary["widths"]:
        print(f"{'':10} {'':7} {'':>5} {width['sites']:>5}  {width['outcome']}: {width['assignments']} assignments, "
              f"{width['stage_checks']} stage checks, top {width['top_rlimit']}")
    for k, stage in enumerate(summary["stages"], 1):
        print(f"{'':10} stage {k}: {stage['fingers']} fingers, {stage['slots']} slots at phase {stage['phase']}, "
              f"{stage['checks']} checks, {stage['rlimit']} rlimit ({' '.join(stage['devices'])})")
    for trunk in summary["trunks"]:
        print(f"{'':10} trunk {trunk['net']} on track {trunk['track']}, stages {trunk['stages'][0]} to {trunk['stages'][1]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
