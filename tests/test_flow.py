from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def parts(replace=None):
    report = text("slow.log")
    for old, new in (replace or {}).items():
        assert old in report
        report = report.replace(old, new)
    return flow.sections(report)


# SIGN-OFF TIMING

def test_slacks_are_read_per_side():
    report = parts()
    assert flow.worst_slack(report, "setup") == pytest.approx(0.4321)
    assert flow.worst_slack(report, "hold") == pytest.approx(0.1234)


def test_negative_slack_keeps_its_sign():
    report = parts({"worst slack max 0.4321": "worst slack max -1.2500"})
    assert flow.worst_slack(report, "setup") == pytest.approx(-1.25)


def test_clock_frequencies_come_from_the_periods():
    report = parts()
    assert flow.clock_mhz(report, "clk250") == pytest.approx(250.0)
    assert flow.clock_mhz(report, "word_clk") == pytest.approx(62.5)


def test_generated_clock_at_another_period_is_read():
    report = parts({"word_clk                 16.00": "word_clk                  8.00"})
    assert flow.clock_mhz(report, "word_clk") == pytest.approx(125.0)


def test_derate_known_answer():
    assert flow.derate_pct(parts()) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_both_orders():
    late_short = parts({"late 8.400000 8.000000": "late 8.240000 8.000000"})
    early_short = parts({"early 5.700000 6.000000": "early 5.820000 6.000000"})
    assert flow.derate_pct(late_short) == pytest.approx(3.0)
    assert flow.derate_pct(early_short) == pytest.approx(3.0)


def test_derate_is_computed_from_the_spans_not_the_printed_percent():
    report = parts({"late 8.400000 8.000000 5.0000": "late 8.000000 8.000000 5.0000"})
    assert flow.derate_pct(report) == pytest.approx(0.0)


def test_derate_on_a_short_path_fails():
    report = parts({"early 5.700000 6.000000": "early 0.047500 0.050000"})
    with pytest.raises(flow.ReportError, match="early was measured"):
        flow.derate_pct(report)


def test_area_and_power_are_read():
    report = parts()
    assert flow.design_area(report) == (pytest.approx(81234.0), pytest.approx(42.0))
    assert flow.total_power_mw(report) == pytest.approx(12.6)


@pytest.mark.parametrize("name", ["setup", "hold", "clocks", "derate", "area", "power"])
def test_missing_section_fails(name):
    report = parts({f"== {name}\n": "== gone\n"})
    with pytest.raises(flow.ReportError, match="missing"):
        {
            "setup": lambda: flow.worst_slack(report, "setup"),
            "hold": lambda: flow.worst_slack(report, "hold"),
            "clocks": lambda: flow.clock_mhz(report, "clk250"),
            "derate": lambda: flow.derate_pct(report),
            "area": lambda: flow.design_area(report),
            "power": lambda: flow.total_power_mw(report),
        }[name]()


def test_section_twice_fails():
    with pytest.raises(flow.ReportError, match="twice"):
        flow.sections(text("slow.log") + "== setup\nworst slack max 1.0\n")


def test_garbled_report_fails():
    report = flow.sections(text("slow_garbled.log"))
    with pytest.raises(flow.ReportError, match="not one"):
        flow.worst_slack(report, "setup")
    with pytest.raises(flow.ReportError, match="no clock"):
        flow.clock_mhz(report, "clk250")
    with pytest.raises(flow.ReportError, match="late is missing"):
        flow.derate_pct(report)


def test_clock_not_reported_fails():
    with pytest.raises(flow.ReportError, match="demux_clk"):
        flow.clock_mhz(parts(), "demux_clk")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "slow.log")


# ROUTING

def test_route_drc_counts_the_entries():
    assert flow.route_drc_violations(text("route_drc.rpt"), text("route.log")) == 2


def test_clean_route_with_empty_report():
    log = text("route.log").replace("= 2.", "= 0.")
    assert flow.route_drc_violations("", log) == 0


def test_route_count_that_disagrees_fails():
    log = text("route.log").replace("= 2.", "= 0.")
    with pytest.raises(flow.ReportError, match="counts 0"):
        flow.route_drc_violations(text("route_drc.rpt"), log)


def test_route_log_without_count_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(text("antennas.log")) == 1


def test_antenna_report_without_counts_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO ANT-0002] Found some net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")


def test_cell_count_leaves_out_fill_and_taps():
    assert flow.cell_count(text("cell_usage.log")) == 14762 - 5120 - 1766


def test_cell_report_without_total_fails():
    with pytest.raises(flow.ReportError, match="no total"):
        flow.cell_count(text("cell_usage.log").replace("Total", "Sum"))


# SIMULATED ACTIVITY

def activity(replace=None):
    report = text("typical_activity.log")
    for old, new in (replace or {}).items():
        assert old in report
        report = report.replace(old, new)
    return flow.sections(report)


def test_activity_power_is_read_beside_the_default():
    report = activity()
    groups = flow.power_groups_w(flow.section(report, "power_activity"), "power_activity")
    assert 1000.0 * groups["Total"] == pytest.approx(15.841)
    assert 1000.0 * groups["Clock"] == pytest.approx(6.2363)
    assert 1000.0 * groups["Sequential"] == pytest.approx(5.8696)
    assert flow.total_power_mw(report) == pytest.approx(20.0)


def test_annotated_fraction_known_answer():
    annotated, pins, percent = flow.activity_annotation(activity())
    assert (annotated, pins) == (48979, 49002)
    assert percent == pytest.approx(99.953, abs=0.001)


def test_missing_activity_section_fails():
    report = activity({"== power_activity\n": "== gone\n"})
    with pytest.raises(flow.ReportError, match="power_activity is missing"):
        flow.activity_annotation(report)


def test_nothing_annotated_fails():
    # OpenSTA leaves out the vcd line when it annotated nothing
    report = activity({"Annotated 48979 pin": "Annotated 0 pin", "vcd         48979\n": "",
                       "unannotated    23": "unannotated 49002"})
    with pytest.raises(flow.ReportError, match="annotated no pin"):
        flow.activity_annotation(report)


def test_ports_alone_annotated_fails():
    report = activity({"Annotated 48979 pin": "Annotated 179 pin", "vcd         48979": "vcd           179",
                       "unannotated    23": "unannotated 48823"})
    with pytest.raises(flow.ReportError, match="179 of 49002"):
        flow.activity_annotation(report)


def test_annotation_counts_that_disagree_fail():
    with pytest.raises(flow.ReportError, match="annotated 48000 pins"):
        flow.activity_annotation(activity({"Annotated 48979 pin": "Annotated 48000 pin"}))


def test_activity_section_without_report_fails():
    report = activity({"unannotated    23\n": ""})
    with pytest.raises(flow.ReportError, match="no activity annotation"):
        flow.activity_annotation(report)


def test_power_table_without_total_fails():
    report = activity({"Total                1.0742e-02": "Sum                  1.0742e-02"})
    with pytest.raises(flow.ReportError, match="no Total"):
        flow.power_groups_w(flow.section(report, "power_activity"), "power_activity")


def test_replay_window_known_answer():
    assert flow.replay_window_us(text("replay.log")) == pytest.approx(4.0)


@pytest.mark.parametrize("old, new, message", [
    ("mismatches=0", "mismatches=3", "3 of 2554"),
    ("locked=1", "locked=0", "locked=0"),
    ("checked=2554", "checked=0", "compared no output"),
    ("end_ps=42491276.350", "end_ps=38491276.350", "runs from"),
    ("replay window_ps", "window_ps", "0 summaries"),
])
def test_replay_that_left_the_record_fails(old, new, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.replay_window_us(text("replay.log").replace(old, new))


# BLOCKS
# instance_power.txt: registers in blocks a and b and one at the top, a cell shared by a and b, a
# clock buffer on two registers of a and one of b with a load cell, an output buffer, a tie cell
# and a cell that reaches nothing.

def test_block_power_known_answer():
    rows = flow.block_power_mw(flow.instance_powers(text("instance_power.txt")), 0.04175)
    assert set(rows) == {"a", "b", "rx_logic", "other"}
    assert rows["a"]["combinational"] == pytest.approx(6.5)
    assert rows["a"]["sequential"] == pytest.approx(9.0)
    assert rows["a"]["clock"] == pytest.approx(8.0)
    assert rows["b"]["combinational"] == pytest.approx(8.5)
    assert rows["b"]["sequential"] == pytest.approx(4.0)
    assert rows["b"]["clock"] == pytest.approx(4.0)
    assert rows["rx_logic"]["sequential"] == pytest.approx(1.0)
    assert rows["rx_logic"]["combinational"] == pytest.approx(0.5)
    assert rows["other"]["combinational"] == pytest.approx(0.25)
    assert (rows["a"]["registers"], rows["b"]["registers"], rows["rx_logic"]["registers"]) == (2, 1, 1)


def test_block_table_is_largest_first_with_its_total():
    rows = flow.block_power_mw(flow.instance_powers(text("instance_power.txt")), 0.04175)
    lines = flow.block_table(rows).splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["`a`", "`b`", "`rx_logic`", "`other`", "Total"]
    assert lines[2].split("|")[6].strip() == "23.500"
    assert lines[-1].split("|")[6].strip() == "41.750"
    assert lines[-1].split("|")[7].strip() == "100.0"


def test_blocks_that_miss_the_design_total_fail():
    with pytest.raises(flow.ReportError, match="add up to 41.750"):
        flow.block_power_mw(flow.instance_powers(text("instance_power.txt")), 0.050)


@pytest.mark.parametrize("line", [
    "_4_ sky130_fd_sc_hd__inv_1 combinational 0 0.0 0.0 0.0 0.001 2 _1_",
    "_4_ sky130_fd_sc_hd__inv_1 combinational 0 0.0 0.0 0.0 nan? 1 _1_",
    "_4_ sky130_fd_sc_hd__inv_1 latch 0 0.0 0.0 0.0 0.001 1 _1_",
    "_4_ sky130_fd_sc_hd__inv_1",
    "_1_ sky130_fd_sc_hd__inv_1 combinational 0 0.0 0.0 0.0 0.001 1 _2_",
])
def test_garbled_instance_table_fails(line):
    with pytest.raises(flow.ReportError):
        flow.instance_powers(text("instance_power.txt") + line + "\n")


def test_empty_instance_table_fails():
    with pytest.raises(flow.ReportError, match="empty"):
        flow.instance_powers("\n")


def test_loop_without_register_fails():
    table = text("instance_power.txt") + (
        "_4_ sky130_fd_sc_hd__inv_1 combinational 0 0.0 0.0 0.0 0.001 1 _5_\n"
        "_5_ sky130_fd_sc_hd__inv_1 combinational 0 0.0 0.0 0.0 0.001 1 _4_\n")
    with pytest.raises(flow.ReportError, match="loops"):
        flow.block_shares(flow.instance_powers(table))


def activity_work(tmp_path):
    (tmp_path / "activity").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "activity" / "window.vcd").write_text("$enddefinitions $end\n")
    (tmp_path / "activity" / "replay.log").write_text(text("replay.log"))
    # scaled so that the table adds up to the section's total
    table = "\n".join(
        " ".join(fields[:7] + [repr(float(fields[7]) * 0.015841 / 0.04175)] + fields[8:])
        for fields in (line.split() for line in text("instance_power.txt").splitlines()))
    (tmp_path / "signoff" / "instance_power.txt").write_text(table + "\n")
    return tmp_path


def test_activity_figures_and_block_table(tmp_path):
    work = activity_work(tmp_path)
    figures = flow.activity_figures(work, activity(), tmp_path / "power_blocks.md")
    assert figures["power_activity_mw"] == pytest.approx(15.841)
    assert figures["power_activity_clock_mw"] == pytest.approx(6.2363)
    assert figures["power_activity_annotated_pct"] == pytest.approx(99.953, abs=0.001)
    assert figures["power_activity_window_us"] == pytest.approx(4.0)
    assert "| `a` |" in (tmp_path / "power_blocks.md").read_text()


@pytest.mark.parametrize("name", ["activity/window.vcd", "activity/replay.log", "signoff/instance_power.txt"])
def test_missing_activity_file_fails(tmp_path, name):
    work = activity_work(tmp_path)
    (work / name).unlink()
    with pytest.raises(flow.ReportError):
        flow.activity_figures(work, activity(), tmp_path / "power_blocks.md")
