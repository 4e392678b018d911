import importlib.util
from pathlib import Path

import numpy as np

from rxbench import scan

CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("scan_plot", Path(__file__).resolve().parents[1] / "doc" / "plots" / "scan.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)
PNG = b"\x89PNG\r\n\x1a\n"


def test_grid_plot_writes_a_png(tmp_path):
    trained, found = scan.parse((CASES / "scan" / "good.txt").read_text())
    plot.plot_grid(*scan.read_grid(CASES / "scan" / "grid.csv"), found, trained, "tt", tmp_path / "grid.png")
    assert (tmp_path / "grid.png").read_bytes()[:8] == PNG


def test_bathtub_plot_writes_a_png(tmp_path):
    rate = 10.0 ** (-30 + 60 * np.abs(plot.PHASES - 0.5))
    plot.plot_bathtub(rate, 0.48, 2e-3, 2.4e-12, 1e-12, "tt", tmp_path / "bathtub.png")
    assert (tmp_path / "bathtub.png").read_bytes()[:8] == PNG


def test_a_run_folder_without_figures_fails(tmp_path, capsys):
    (tmp_path / "command.log").write_text("lock_band = 7\n")
    assert plot.main([str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no model_ctle1" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_the_noise_budget_comes_from_the_blocks_folder_of_the_run(tmp_path, capsys):
    lane, blocks = tmp_path / "lane" / "tt", tmp_path / "blocks" / "tt"
    lane.mkdir(parents=True)
    names = scan.INPUTS + scan.LOCK
    (lane / "command.log").write_text("".join(f"{name} = 1\n" for name in names))
    # no blocks folder: the budget is missing, so the plot fails before it reads any parameters
    assert plot.main([str(lane), "--out", str(tmp_path)]) == 1
    assert "blocks" in capsys.readouterr().err
    blocks.mkdir(parents=True)
    (blocks / "command.log").write_text("budget_noise_mv = 1.5\n")
    assert plot.main([str(lane), "--out", str(tmp_path)]) == 1
    assert "no budget_jitter_ps" in capsys.readouterr().err
