import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcell"))


@pytest.fixture
def project(tmp_path):
    """A copy of what the engine reads, with the built agmat binary, in a folder of its own."""
    for part in ("engine/engine.toml", "engine/rules/sg13g2.json", "engine/template/agmat12t.json",
                 "cells/sizing.toml", "cells/INV_X1.spice", "cells/NAND2_X1.spice", "cells/FILL.spice", "cells/DFFR_X1.spice",
                 "build/engine/agmat"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / part, tmp_path / part)
    return tmp_path
