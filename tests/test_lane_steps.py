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
