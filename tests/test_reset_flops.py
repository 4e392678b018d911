import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("reset_flops", Path(__file__).resolve().parents[1] / "tb" / "reset_flops.py")
reset_flops = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_flops)


def module(nets, flops):
    """A Yosys JSON module with the named nets (name: bit ids) and flops (Q bit ids)."""
    return {
        "netnames": {name: {"hide_name": int(name.startswith("$")), "bits": bits} for name, bits in nets.items()},
        "cells": {f"$flop{k}": {"type": "$aldff", "connections": {"Q": q}} for k, q in enumerate(flops)},
    }


def test_flop_bits_take_the_visible_name():
    found = reset_flops.flop_bits(module({"$auto": [5, 6], "count": [5, 6, 7]}, [[5, 6]]))
    assert found == [("count", 0), ("count", 1)]


def test_a_flop_on_a_hidden_net_alone_is_refused():
    with pytest.raises(SystemExit, match="without a name"):
        reset_flops.flop_bits(module({"$auto": [5]}, [[5]]))


def test_runs_split_at_gaps():
    assert reset_flops.ranges([0, 1, 2, 4, 6, 7]) == [(2, 0), (4, 4), (7, 6)]


def test_checks_select_runs_and_whole_signals():
    widths = {"control.state": 4, "cal_trim": 16, "ready": 1}
    bits = [("control.state", k) for k in range(4)] + [("cal_trim", k) for k in (0, 1, 8, 9)] + [("ready", 0)]
    assert reset_flops.checks(bits, widths, {}) == [
        "check_bits(dut.cal_trim[1:0], 2);",
        "check_bits(dut.cal_trim[9:8], 2);",
        "check_bits(dut.control.state, 4);",
        "check_bits(dut.ready, 1);",
    ]


def test_unpacked_arrays_are_checked_by_element(tmp_path):
    source = tmp_path / "block.sv"
    source.write_text("module block;\n  logic [5:0] ones [4];\n  logic [5:0] total;\nendmodule\n")
    arrays = reset_flops.unpacked_arrays([source])
    assert arrays == {"ones": {(6, 4)}}
    lines = reset_flops.checks([("offsets.ones", 3)], {"offsets.ones": 24}, arrays)
    assert lines == [f"check_bits(dut.offsets.ones[{k}], 6);" for k in range(4)]
