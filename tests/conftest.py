import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import spice  # noqa: E402


@pytest.fixture
def ctx(tmp_path, monkeypatch):
    # the channel needs no kit models, so an empty header and netlist will do
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return spice.Context("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
