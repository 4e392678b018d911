import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("training_plot",
                                              Path(__file__).resolve().parents[1] / "doc" / "plots" / "training.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

GOOD = "time_us,state,band,fine,phase_error_ui\n" + "".join(
    f"{0.1 * k:.1f},{min(k // 50, 6)},{7 if k > 80 else 0},{128 + k % 7},{0.01 * (k % 9) - 0.04:.4f}\n"
    for k in range(1, 451))


def test_trace_is_read_by_column(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(GOOD)
    trace = plot.read(path)
    assert trace["time_us"][0] == pytest.approx(0.1) and trace["time_us"][-1] == pytest.approx(45.0)
    assert trace["band"][-1] == 7 and trace["state"].max() == 6


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(GOOD)
    assert plot.main(["training.py", str(path), str(tmp_path / "training.png")]) == 0
    assert (tmp_path / "training.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text, message", [
    ("time,state,band,fine\n0.1,0,0,128\n", "header"),
    (GOOD + "45.1,6,7,130\n", "expected 5 values"),
    (GOOD + "45.1,6,7,x,0.01\n", "not a number"),
    (GOOD + "20.0,6,7,130,0.01\n", "does not rise"),
    ("time_us,state,band,fine,phase_error_ui\n0.1,0,0,128,0.0\n", "fewer than two rows"),
])
def test_garbled_traces_fail(tmp_path, text, message):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plot.read(path)
    assert plot.main(["training.py", str(path), str(tmp_path / "out.png")]) == 1


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError, match="no trace"):
        plot.read(tmp_path / "absent.csv")
