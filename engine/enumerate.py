"""python3 engine/enumerate.py CELL[=NETLIST] ...

Runs the brute-force enumerator (build/engine/agmat-enumerate) on each cell up to the width that the
engine's solve gives it, and prints the placements and routing nodes it visited at each width and
its time. A cell given with a netlist is solved with the stack factor 1.2 and without the optimise
step, as a test input. Exits non-zero when any run does not confirm the width.
"""

import json
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pcell"))
import request as engine  # noqa: E402

ENUMERATOR = engine.ROOT / "build/engine/agmat-enumerate"


def request_for(spec):
    cell, _, netlist = spec.partition("=")
    if not netlist:
        return engine.library_request(cell)
    req = engine.request(engine.ROOT / netlist, cell, stack=1.2)
    req["optimise_rlimit"] = 1000
    return req


def main(specs):
    if not specs:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    failed = False
    for spec in specs:
        req = request_for(spec)
        sites = json.loads(engine.run("solve", req))["sites"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "request.json"
            path.write_text(json.dumps(req))
            start = time.monotonic()
            done = subprocess.run([str(ENUMERATOR), str(path), str(sites)], cwd=engine.ROOT, capture_output=True, text=True)
            seconds = time.monotonic() - start
        lines = [line for line in done.stdout.splitlines() if " 0 placements" not in line]
        print(f"{req['cell']}: the engine's width {sites} sites; enumerator exit {done.returncode} after {seconds:.2f} s")
        for line in lines + done.stderr.splitlines():
            print(f"  {line}")
        failed |= done.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
