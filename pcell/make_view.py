"""python3 pcell/make_view.py schematic CELL OUT
python3 pcell/make_view.py site-lef OUT

Writes a view that the engine makes without solving a cell.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import request as engine  # noqa: E402


def main(argv):
    if not (len(argv) == 4 and argv[1] == "schematic" or len(argv) == 3 and argv[1] == "site-lef"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    command, cell, out = (argv[1], None, argv[2]) if argv[1] == "site-lef" else argv[1:]
    try:
        text = engine.run(command, engine.template_request() if cell is None else engine.library_request(cell))
    except engine.EngineError as error:
        print(f"make_view: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
