"""Flow bench report parsing tests"""

import pytest

from havring.flow_bench import (FlowError, electrical_violations, error_lines, logic_cells, route_violations, section,
                                total_power_mw, worst_slack, wrap_lag)

CLEAN = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
== corner slow
== setup
worst slack max 0.8867
== hold
worst slack min 0.0412
== wrap lag
Startpoint: wrap.rise_count[8]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by div8)
Endpoint: sampler.rise_sample[8]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.3186    0.3186   clock network delay (propagated)
   0.0000    0.3186 ^ wrap.rise_count[8]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
   0.3720    0.6905 ^ wrap.rise_count[8]$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
   0.0004    0.6910 ^ sampler.rise_sample[8]$_DFF_PN0_/D (sg13g2_dfrbpq_1)
             0.6910   data arrival time

   1.9400    1.9400   max_delay
   0.9940    2.9340   clock network delay (propagated)
  -0.1000    2.8340   clock uncertainty
   0.0000    2.8340   clock reconvergence pessimism
  -0.2450    2.5890   library setup time
             2.5890   data required time
-------------------------------------------------------------
             2.5890   data required time
            -0.6910   data arrival time
-------------------------------------------------------------
             1.8981   slack (MET)


Startpoint: wrap.fall_copy[6]$_DFF_NN0_
            (rising edge-triggered flip-flop clocked by div8')
Endpoint: sampler.fall_sample[6]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.3685    0.3685   clock network delay (propagated)
   0.0000    0.3685 ^ wrap.fall_copy[6]$_DFF_NN0_/CLK (sg13g2_dfrbpq_1)
   0.3732    0.7417 ^ wrap.fall_copy[6]$_DFF_NN0_/Q (sg13g2_dfrbpq_1)
   0.0000    0.7417 ^ sampler.fall_sample[6]$_DFF_PN0_/D (sg13g2_dfrbpq_1)
             0.7417   data arrival time

   1.9400    1.9400   max_delay
   0.9950    2.9350   clock network delay (propagated)
  -0.1000    2.8350   clock uncertainty
   0.0000    2.8350   clock reconvergence pessimism
  -0.1925    2.6425   library setup time
             2.6425   data required time
-------------------------------------------------------------
             2.6425   data required time
            -0.7417   data arrival time
-------------------------------------------------------------
             1.9008   slack (MET)


== power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.554482e-03 5.545775e-05 4.071181e-07 2.610347e-03  45.5%
Combinational        2.328351e-04 3.442201e-04 7.624491e-07 5.778177e-04  10.1%
Clock                1.795358e-03 7.478530e-04 3.397210e-07 2.543550e-03  44.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.582678e-03 1.147531e-03 1.509322e-06 5.731718e-03 100.0%
                            80.0%        20.0%         0.0%
== cells
logic cells 7001
other cells 12840
== end
"""

ROUTED = """\
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2003 violations.
[INFO DRT-0199]   Number of violations = 2867.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 1194.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


# A clean report

def test_slacks_of_a_clean_report():
    print("reading worst setup and hold slack")
    assert worst_slack(section(CLEAN, "setup"), "max") == pytest.approx(0.8867)
    assert worst_slack(section(CLEAN, "hold"), "min") == pytest.approx(0.0412)


def test_wrap_lag_takes_the_longest_arrival_of_either_edge():
    print("reading the wrap counter's lag over rising and falling div8 paths")
    assert wrap_lag(section(CLEAN, "wrap lag")) == pytest.approx(0.7417)


def test_power_in_milliwatts():
    print("reading report_power's total")
    assert total_power_mw(section(CLEAN, "power")) == pytest.approx(5.731718)


def test_logic_cells():
    assert logic_cells(section(CLEAN, "cells")) == 7001


def test_clean_routing():
    print("reading the last violation count of the detailed router")
    assert route_violations(ROUTED) == 0


# Negative slack and violations present

def test_negative_slack():
    report = CLEAN.replace("worst slack max 0.8867", "worst slack max -0.2350")
    assert worst_slack(section(report, "setup"), "max") == pytest.approx(-0.235)


def test_violations_left():
    log = ROUTED.replace("Number of violations = 0.", "Number of violations = 17.")
    assert route_violations(log) == 17


def test_error_lines_found():
    log = "[INFO GRT-0020] Min routing layer: Metal2\n[ERROR GRT-0116] Global routing finished with congestion.\n"
    assert error_lines(log) == ["[ERROR GRT-0116] Global routing finished with congestion."]
    assert error_lines("Error: report.tcl, 12 invalid command name\n")
    assert not error_lines("[WARNING STA-1010] No common period was found between clocks div8 and ref_clk.\n")


def test_electrical_violations_counted():
    report = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
_10580_/Y                                 8      9        (VIOLATED)
_11710_/Y                                 8      9        (VIOLATED)

max slew violation count 0
max capacitance violation count 1
max fanout violation count 2
"""
    assert electrical_violations(report) == 3


def test_electrical_counts_missing_raise():
    with pytest.raises(FlowError, match="fanout"):
        electrical_violations("max slew violation count 0\nmax capacitance violation count 0\n")


# Missing or garbled sections

def test_missing_section_raises():
    with pytest.raises(FlowError, match="no section"):
        section(CLEAN.replace("== power\n", ""), "power")


def test_empty_section_raises():
    with pytest.raises(FlowError, match="empty"):
        section("== setup\n== hold\nworst slack min 0.1\n", "setup")


def test_garbled_slack_raises():
    with pytest.raises(FlowError):
        worst_slack(section(CLEAN.replace("worst slack max 0.8867", "worst slack max n/a"), "setup"), "max")


def test_unconstrained_slack_raises():
    with pytest.raises(FlowError, match="nothing is constrained"):
        worst_slack("worst slack max 1e+30\n", "max")


def test_wrap_lag_without_max_delay_raises():
    report = section(CLEAN, "wrap lag").replace("   1.9400    1.9400   max_delay\n", "")
    with pytest.raises(FlowError, match="not bound by set_max_delay"):
        wrap_lag(report)


def test_wrap_lag_from_another_clock_raises():
    report = section(CLEAN, "wrap lag").replace("clocked by div8)", "clocked by ref_clk)")
    with pytest.raises(FlowError, match="div8"):
        wrap_lag(report)


def test_wrap_lag_without_paths_raises():
    with pytest.raises(FlowError, match="no path"):
        wrap_lag("No paths found.\n")


def test_power_without_total_raises():
    report = section(CLEAN, "power").replace("Total  ", "Sum    ")
    with pytest.raises(FlowError, match="Total row"):
        total_power_mw(report)


def test_power_that_does_not_add_up_raises():
    report = section(CLEAN, "power").replace("5.731718e-03 100.0%", "9.731718e-03 100.0%")
    with pytest.raises(FlowError, match="add up"):
        total_power_mw(report)


def test_routing_log_without_count_raises():
    with pytest.raises(FlowError, match="no count"):
        route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_routing_log_without_router_raises():
    with pytest.raises(FlowError, match="starting"):
        route_violations("[INFO GRT-0018] Total wirelength: 387165 um\n")


def test_cells_garbled_raises():
    with pytest.raises(FlowError):
        logic_cells("logic cells many\n")
