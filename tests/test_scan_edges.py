import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import scan_edges  # noqa: E402
from rxbench import lanerun, scan  # noqa: E402
from rxbench.spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "scan_standin.py"
LOW = 300e6 + 20e6 * np.arange(16)
HIGH = LOW + 250e6
LOG = """headroom through a 31-bit run at tt: device, least vds - vdsat (mV), mean id (uA)
  amplifier:
    xtia.xm4                        593.5      20.7
model_ctle1 = 6
model_ctle2 = 0
model_delay_code = 65
lock_time_us = 38.125
lock_worst_ppm = 300
lock_worst_ref_phase_ps = 4000
lock_band = 7
lock_fine = 218
lock_delay = 65
lock_ctle1 = 6
lock_ctle2 = 0
lock_trim_d0 = -1
lock_trim_d1 = 3
lock_trim_d2 = 0
lock_trim_d3 = -2
lock_trim_e0 = -1
lock_trim_e1 = 0
lock_trim_e2 = 0
lock_trim_e3 = -1
lock_trim_m = 2
lock_monitor_delay = 65
"""


def run_folder(folder, log=LOG, case="good", corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(log)
    (folder / "header.spice").write_text(f"* {corner}\n.include models.spice\n.option seed=1 \n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* cells\n")
    delays = 1.0e-9 + 6e-12 * np.arange(128)
    lines = [f"# case {case}", f"corner {corner}", "ui_s 5e-10", "slicer_trim_step_v 0.0024", "slicer_noise_v 0.0017",
             "delay_s " + " ".join(f"{d:.9g}" for d in delays),
             "ring_low_hz " + " ".join(f"{f:.9g}" for f in LOW), "ring_high_hz " + " ".join(f"{f:.9g}" for f in HIGH)]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")
    return folder


# RUN FOLDERS

def test_read_run_takes_the_figures_and_passes_over_notes(tmp_path):
    figures = scan.read_run(run_folder(tmp_path / "run"), scan.INPUTS + scan.LOCK)
    assert figures["lock_fine"] == 218 and figures["lock_trim_d3"] == -2 and figures["lock_worst_ppm"] == 300
    assert "lock_time_us" not in figures


@pytest.mark.parametrize("log, message", [
    (LOG.replace("lock_trim_e2 = 0\n", ""), "no lock_trim_e2"),
    (LOG + "lock_band = 8\n", "lock_band printed twice"),
    (LOG.replace("lock_fine = 218", "lock_fine = 2l8"), "no lock_fine"),
])
def test_read_run_fails_on_a_missing_or_repeated_figure(tmp_path, log, message):
    with pytest.raises(SimulationError, match=message):
        scan.read_run(run_folder(tmp_path / "run", log), scan.INPUTS + scan.LOCK)


def test_read_run_fails_without_a_log(tmp_path):
    with pytest.raises(SimulationError, match="no .*command.log"):
        scan.read_run(tmp_path, scan.LOCK)


def test_run_codes_and_ring_period(tmp_path):
    from rxbench import model_fit

    folder = run_folder(tmp_path / "run")
    codes = scan.run_codes(scan.read_run(folder, scan.LOCK), model_fit.read(folder / "model_params.txt"))
    assert codes["band"] == 7 and codes["fine"] == 218 and codes["delay"] == 65
    assert codes["trims"] == {"td": [-1, 3, 0, -2], "te": [-1, 0, 0, -1], "tm": [2]}
    assert codes["monitor_delay"] == 65
    frequency = LOW[7] + 250e6 * 218 / 255
    assert codes["model_period"] == pytest.approx(1 / frequency) and codes["ui"] == pytest.approx(0.25 / frequency)


def test_run_context_reads_the_header(tmp_path, monkeypatch):
    folder = run_folder(tmp_path / "run")
    monkeypatch.chdir(tmp_path)
    ctx = scan.run_context(Path("run"), "out")
    assert (ctx.corner, ctx.vdd, ctx.temp) == ("tt", 1.8, 27.0)
    # absolute, because ngspice runs in each deck's own folder
    assert ctx.header == folder.resolve() / "header.spice" and ctx.netlist == folder.resolve() / "cells.spice"
    assert ctx.workdir == tmp_path.resolve() / "out"


def test_run_context_fails_on_a_bad_header(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(SimulationError, match="one .temp"):
        scan.run_context(folder, tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(SimulationError, match="no .*cells.spice"):
        scan.run_context(folder, tmp_path)


# POINTS THROUGH A STAND-IN LANE

def fake_lane(ctx, codes):
    """Monitor errors grow with its distance from its calibrated trim, and monitor code 93 crashes."""
    if codes["monitor_delay"] == 93:
        raise SimulationError("lane_pass2: only 12 settled words, see run.log")
    assert ctx.corner == "tt" and codes["band"] == 7 and codes["delay"] == 65
    assert codes["trims"]["td"] == [-1, 3, 0, -2] and codes["trims"]["te"] == [-1, 0, 0, -1]
    errors = max(0, abs(codes["trims"]["tm"][0] - 2) - 38)
    return dict(monitor_bit_errors=errors, monitor_bits_checked=32, bit_errors=0, monitor_sample_phase_ui=0.48)


def test_every_edge_point_is_run_and_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(lanerun, "run", fake_lane)
    run = run_folder(tmp_path / "run")
    out = tmp_path / "out"
    assert scan_edges.main([str(run), str(out), "--harness", str(STANDIN)]) == 1
    lines = (out / "results.csv").read_text().splitlines()
    assert lines[0].startswith("# transistor lane with the monitor at the scan's edges") and lines[2] == ",".join(scan_edges.COLUMNS)
    assert lines[1].startswith("# noiseless scan on the model: scan_trim_high=38.5 scan_trim_low=-41 scan_trim_high_prev0=38")
    assert lines[1].endswith("scan_delay_early=-31 scan_delay_late=27")
    rows = {line.split(",")[0]: line.split(",") for line in lines[3:]}
    assert len(rows) == 8
    assert rows["trim_high_fail"][:9] == ["trim_high_fail", "39", "65", "41", "1", "1", "32", "0", "0.48"]
    assert rows["trim_high_pass"][1:6] == ["38", "65", "40", "0", "0"]
    assert rows["trim_low_fail"][1:6] == ["-41", "65", "-39", "1", "3"]
    assert rows["delay_early_pass"][1:5] == ["0", "34", "2", "0"]
    assert rows["delay_early_fail"][1:3] == ["0", "33"] and rows["delay_early_fail"][-1] == "ok"
    assert rows["delay_late_fail"][2] == "93" and rows["delay_late_fail"][5] == ""
    assert rows["delay_late_fail"][-1] == "failed: lane_pass2: only 12 settled words; see run.log"
    assert (out / "delay_late_fail" / "error.txt").is_file()
    assert (out / ".spiceinit").read_text().startswith("set num_threads=1")
    # the edges come from the scan without the slicers' noise, as the rows take them
    assert "+quiet_scan=1" in (out / "scan" / "args.txt").read_text().split()


def test_all_points_passing_exit_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(lanerun, "run", lambda ctx, codes: dict(monitor_bit_errors=0, monitor_bits_checked=32,
                                                                bit_errors=0, monitor_sample_phase_ui=0.5))
    assert scan_edges.main([str(run_folder(tmp_path / "run")), str(tmp_path / "out"), "--harness", str(STANDIN)]) == 0


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "model_params.txt").unlink(), "no model parameters|No such file"),
    (lambda folder: (folder / "command.log").write_text(LOG.replace("lock_band = 7", "lock_band = 8")),
     "other band than the lane ran at"),
    (lambda folder: (folder / "header.spice").write_text("* ss\n.temp 125\n.param vdd=1.71\n"),
     "is for tt, the run for ss"),
])
def test_a_bad_run_folder_fails_before_any_lane(tmp_path, monkeypatch, capsys, change, message):
    monkeypatch.setattr(lanerun, "run", lambda ctx, codes: pytest.fail("the lane ran"))
    folder = run_folder(tmp_path / "run")
    change(folder)
    assert scan_edges.main([str(folder), str(tmp_path / "out"), "--harness", str(STANDIN)]) == 1
    err = capsys.readouterr().err
    assert any(part in err for part in message.split("|")), err


def test_a_chosen_point_runs_alone(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lanerun, "run", fake_lane)
    run, out = run_folder(tmp_path / "run"), tmp_path / "out"
    assert scan_edges.main([str(run), str(out), "--harness", str(STANDIN), "--points", "trim_low_fail"]) == 0
    lines = (out / "results.csv").read_text().splitlines()
    assert len(lines) == 4 and lines[3].startswith("trim_low_fail,-41,65,")
    assert scan_edges.main([str(run), str(out), "--harness", str(STANDIN), "--points", "trim_middle"]) == 1
    assert "no point trim_middle" in capsys.readouterr().err
