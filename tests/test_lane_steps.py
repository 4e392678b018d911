import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402


def test_steps_give_their_results_in_the_order_given():
    # the first step ends last, so a result taken in the order of ending would come out swapped
    steps = [lambda: time.sleep(0.05) or "slow", lambda: "fast"]
    assert lane.side_by_side(steps, workers=2) == ["slow", "fast"]


def test_steps_run_at_the_same_time():
    both = threading.Barrier(2, timeout=5)
    assert lane.side_by_side([both.wait, both.wait], workers=2) is not None


def test_a_failed_step_is_raised_after_every_step_has_ended():
    ended = []

    def failing():
        raise RuntimeError("broken deck")

    def slow():
        time.sleep(0.05)
        ended.append("slow")

    with pytest.raises(RuntimeError, match="broken deck"):
        lane.side_by_side([failing, slow], workers=2)
    assert ended == ["slow"]


def test_ring_bench_prints_the_ring_figures_alone(monkeypatch, capsys, tmp_path):
    from rxbench import ring

    monkeypatch.setattr(ring, "run", lambda ctx: {"ring_overlap_mhz": 11.7, "ring_low_mhz": 297.0})
    for name, value in dict(SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(tmp_path),
                            SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27").items():
        monkeypatch.setenv(name, value)
    assert lane.main(["lane.py", "ring"]) == 0
    assert capsys.readouterr().out.splitlines() == ["ring_overlap_mhz = 11.7", "ring_low_mhz = 297"]


def test_unknown_bench_is_refused(capsys):
    assert lane.main(["lane.py", "rings"]) == 2
    assert "blocks|ring|lane" in capsys.readouterr().err


def stub_blocks(monkeypatch, name, figures):
    """Every step of the blocks bench printing nothing, but the one named module.function."""
    from rxbench import ctle, delay, demux, frontend, openpad, powerup, pulse, retime, ring, slicer, tia, vreg

    steps = {"ring.run": (ring, "run"), "ring.drift": (ring, "drift"), "pulse.responses": (pulse, "responses"),
             "demux.run": (demux, "run"), "slicer.run": (slicer, "run"), "frontend.run": (frontend, "run"),
             "delay.run": (delay, "run"), "frontend.mute_residual_v": (frontend, "mute_residual_v"),
             "tia.run": (tia, "run"), "ctle.run": (ctle, "run"), "powerup.run": (powerup, "run"),
             "openpad.run": (openpad, "run"), "vreg.run": (vreg, "run"), "retime.run": (retime, "run"),
             "ring.kick_figures": (ring, "kick_figures")}
    for step, (module, function) in steps.items():
        monkeypatch.setattr(module, function, (lambda ctx: dict(figures)) if step == name else (lambda ctx: {}))


def test_blocks_print_the_open_pad_figures(monkeypatch):
    stub_blocks(monkeypatch, "openpad.run", {"open_pad_ring_db": 86.5, "tia_zin_cm_peak_ohm": 262.0})
    assert lane.block_figures(None) == {"open_pad_ring_db": 86.5, "tia_zin_cm_peak_ohm": 262.0}


def test_blocks_print_the_regulator_figures(monkeypatch):
    stub_blocks(monkeypatch, "vreg.run", {"vreg_level_drift_pct": 0.22, "vreg_psrr_min_db": 19.0})
    assert lane.block_figures(None) == {"vreg_level_drift_pct": 0.22, "vreg_psrr_min_db": 19.0}


def test_blocks_print_the_retiming_figures(monkeypatch):
    stub_blocks(monkeypatch, "retime.run", {"retime_word_errors": 0.0, "retime_capture_setup_ps": 240.0})
    assert lane.block_figures(None) == {"retime_word_errors": 0.0, "retime_capture_setup_ps": 240.0}


def test_blocks_print_the_drift_figures(monkeypatch):
    stub_blocks(monkeypatch, "ring.drift", {"fine_margin_drift_pct": 3.3})
    assert lane.block_figures(None) == {"fine_margin_drift_pct": 3.3}


def test_blocks_print_the_fine_step_figures(monkeypatch):
    stub_blocks(monkeypatch, "ring.kick_figures", {"ring_kick_max_ui": 0.03, "ring_kick_cold_max_ui": 0.02})
    assert lane.block_figures(None) == {"ring_kick_max_ui": 0.03, "ring_kick_cold_max_ui": 0.02}


def test_the_model_fit_takes_the_fine_step_gain_from_the_lane_bench(monkeypatch):
    from rxbench import delay, demux, frontend, pulse, ring, slicer

    called = []
    for module, function in ((ring, "table"), (pulse, "responses"), (frontend, "mute_residual_v"),
                             (slicer, "model_figures"), (delay, "table"), (ring, "kicks")):
        monkeypatch.setattr(module, function, lambda ctx, name=function, owner=module.__name__: called.append((owner, name)))
    monkeypatch.setattr(demux, "run", lambda ctx: {"demux_latency_ui": 11.6})
    assert lane.fit_inputs(None) == {"demux_latency_ui": 11.6}
    assert ("rxbench.ring", "kicks") in called
