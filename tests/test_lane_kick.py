import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import lanerun, spice  # noqa: E402


def fake_runs(monkeypatch, tmp_path, outcomes):
    """spice.run stand-in: each kick gives 'ok', 'op' (operating point failed) or 'other'."""
    tried = []

    def run(ctx, name, deck):
        kick = float(deck.split(".ic v(xlane.ph0)=")[1].split()[0])
        tried.append(kick)
        folder = ctx.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        outcome = outcomes[kick]
        if outcome == "op":
            (folder / "run.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("op")
        if outcome == "other":
            (folder / "run.log").write_text("Error: no such vector v(x)\n")
            raise spice.SimulationError("other")
        (folder / "run.log").write_text("ok\n")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read", lambda path: {"time": [0.0]})
    monkeypatch.setattr(lanerun, "deck", lambda ctx, folder, codes, victim, boundaries, stop, notes, kick: f".ic v(xlane.ph0)={kick:g}\n")
    ctx = SimpleNamespace(workdir=tmp_path)
    return ctx, tried


def call(ctx, kicks):
    return lanerun.simulate_kicked(ctx, "lane_pass1", {}, lanerun.np.zeros(4), [0.0] * 4, 1e-9, [], kicks)


def test_next_kick_after_an_operating_point_failure(monkeypatch, tmp_path):
    ctx, tried = fake_runs(monkeypatch, tmp_path, {0.4: "op", 0.3: "ok", 0.35: "ok"})
    _, _, kick = call(ctx, (0.4, 0.3, 0.35))
    assert kick == 0.3 and tried == [0.4, 0.3]
    assert (tmp_path / "lane_pass1_kick_0.4.log").is_file()


def test_first_kick_kept_when_it_converges(monkeypatch, tmp_path):
    ctx, tried = fake_runs(monkeypatch, tmp_path, {0.3: "ok", 0.4: "op"})
    _, _, kick = call(ctx, (0.3, 0.4))
    assert kick == 0.3 and tried == [0.3]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    ctx, tried = fake_runs(monkeypatch, tmp_path, {0.4: "other", 0.3: "ok"})
    with pytest.raises(spice.SimulationError):
        call(ctx, (0.4, 0.3))
    assert tried == [0.4]


def test_every_kick_failing_fails(monkeypatch, tmp_path):
    ctx, tried = fake_runs(monkeypatch, tmp_path, {0.4: "op", 0.3: "op"})
    with pytest.raises(spice.SimulationError, match="every ring kick"):
        call(ctx, (0.4, 0.3))
    assert tried == [0.4, 0.3]
