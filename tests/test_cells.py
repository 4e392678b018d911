import tomllib
from pathlib import Path

import pytest

from cellrules import check, check_top, code_nets, leaf_files
from rxbench import cells
from rxbench.cells import subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
LEAVES = {"bias", "tia", "ctle", "slicer", "demux", "ring", "clkbuf", "delay", "vreg", "retime"}


def test_every_planned_leaf_is_there():
    assert {path.stem for path in leaf_files(ROOT)} == LEAVES


@pytest.mark.parametrize("path", leaf_files(ROOT), ids=lambda path: path.stem)
def test_leaf_keeps_the_device_rules(path):
    assert check(path, LEAVES) == []


def test_top_only_connects_leaves():
    assert check_top(ROOT / "cells" / "rx_lane.spice", LEAVES) == []


def test_lane_codes_reach_only_code_pins():
    ports = {name: subckt(name, ROOT)[0] for name in LEAVES}
    assert code_nets(ROOT / "cells" / "rx_lane.spice", ports) == []


def test_code_net_shorted_to_a_clock_is_caught():
    ports = {name: subckt(name, ROOT)[0] for name in LEAVES}
    problems = code_nets(CASES / "lane_code_short.spice", ports)
    assert problems == ["xcb0: code port cb0 reaches pin out", "xdd0: code port cb0 reaches pin in"]


def test_good_case_passes():
    assert check(CASES / "good.spice", set()) == []


def test_unit_subcircuit_is_allowed():
    assert check(CASES / "with_unit.spice", set()) == []


def test_unit_that_nothing_instantiates_is_caught():
    problems = check(CASES / "unit_unused.spice", set())
    assert problems == ["unit_unused.spice: subcircuit unit_unused_spare is not instantiated by unit_unused"]


def test_unit_keeps_the_device_rules():
    problems = check(CASES / "unit_bad_device.spice", set())
    assert problems == [
        "unit_bad_device.spice (unit_bad_device_flop): XM1 lacks as, ps",
        "unit_bad_device.spice (unit_bad_device_flop): element R1 is no kit device or wire load",
    ]


def test_cell_without_its_own_subcircuit_fails(tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text((CASES / "with_unit.spice").read_text())
    assert check(path, set()) == ["stray.spice: 0 subcircuits named stray, expected one"]


def test_port_list_is_that_of_the_cell_itself():
    # subckt() keeps the last .subckt line, so unit subcircuits must come first in a cell file
    for name in LEAVES:
        text = (ROOT / "cells" / f"{name}.spice").read_text().lower()
        last = [line for line in text.splitlines() if line.startswith(".subckt")][-1]
        assert last.split()[1] == name


@pytest.mark.parametrize(
    "case, words",
    [
        ("ideal_resistor", "R1 is no kit device"),
        ("behavioural", "B1 is no kit device"),
        ("plain_capacitor", "c1 is no kit device"),
        ("lvt_load", "lvt off the input pair"),
        ("no_junction", "lacks as, ps"),
        ("other_resistor", "res_xhigh_po, not allowed"),
        ("multiplier_mismatch", "has m=8 but mult=1"),
        ("pnp_outside", "PNP outside the regulator"),
    ],
)
def test_bad_case_is_caught(case, words):
    problems = check(CASES / f"{case}.spice", set())
    assert any(words in problem for problem in problems), problems


def test_configuration_lists_every_leaf_in_both_benches():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    assert {cell["name"] for cell in config["cell"]} == LEAVES
    for bench in config["bench"]:
        if bench["name"] in ("blocks", "lane"):
            assert set(bench["cell"]) == LEAVES


def test_configuration_has_the_three_corners():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    assert config["include"] == "signoff/lane.limits.toml"
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(corners) == {"tt", "ss", "ff"}
    assert (corners["tt"]["process"], corners["tt"]["vdd"], corners["tt"]["temp"]) == ("tt", 1.8, 27)
    assert (corners["ss"]["process"], corners["ss"]["vdd"], corners["ss"]["temp"]) == ("ss", 1.71, 125)
    assert (corners["ff"]["process"], corners["ff"]["vdd"], corners["ff"]["temp"]) == ("ff", 1.89, -40)
    assert corners["ss"]["res"] == corners["ss"]["cap"] == "high"
    assert corners["ff"]["res"] == corners["ff"]["cap"] == "low"


# SCHEMATIC DEVICES IN AN EXTRACTED NETLIST
PAIR = """.subckt amp inp inn outp outn vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XM3 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
.ends amp
"""

EXTRACTED = """.subckt amp inp inn outp outn vss
X0 tail inp outn vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.15
X1 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.15
X2 vss bias tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 outp vss 1.2f
.ends
"""


def write_cell(root, text):
    (root / "cells").mkdir()
    (root / "cells" / "amp.spice").write_text(text)


def test_extracted_fingers_found_by_their_nets(tmp_path):
    write_cell(tmp_path, PAIR)
    names = cells.probe_names("amp", EXTRACTED, root=tmp_path)
    assert names == {"xm1": "x1", "xm2": "x3", "xm3": "x2"}


def test_schematic_maps_to_itself(tmp_path):
    write_cell(tmp_path, PAIR)
    assert cells.probe_names("amp", PAIR, root=tmp_path) == {"xm1": "xm1", "xm2": "xm2", "xm3": "xm3"}


def test_device_missing_from_extraction_fails(tmp_path):
    write_cell(tmp_path, PAIR)
    with pytest.raises(ValueError, match="xm2"):
        cells.probe_names("amp", EXTRACTED.replace("X3 outp inn", "X3 outp inp"), root=tmp_path)


def test_wrong_model_is_not_matched(tmp_path):
    write_cell(tmp_path, PAIR)
    with pytest.raises(ValueError, match="xm3"):
        cells.probe_names("amp", EXTRACTED.replace("nfet_01v8_lvt", "nfet_01v8"), root=tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    write_cell(tmp_path, PAIR)
    with pytest.raises(ValueError, match="no transistor"):
        cells.probe_names("amp", EXTRACTED.replace("amp", "other"), root=tmp_path)


def test_ports_of_a_netlist_subcircuit():
    text = "* top\n.subckt other a b\n.ends\n.subckt amp inp inn\n+ outp outn vss w=1\n" + EXTRACTED.split("\n", 1)[1]
    assert cells.netlist_ports(text, "amp") == ["inp", "inn", "outp", "outn", "vss"]
    assert cells.netlist_ports(text, "missing") is None
