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
