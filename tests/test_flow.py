"""Parsing of the flow bench: one corner's timing report and the routing report."""

from pathlib import Path

import pytest

from horvek import flow

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_slow_slack_worst_path_second():
    # setup's worst path is the second shown, hold's the first
    setup, hold = flow.parse_timing(read("flow_timing_slow.txt"), "slow")
    assert setup == pytest.approx(0.421809, abs=1e-9)
    assert hold == pytest.approx(0.030813, abs=1e-9)


def test_fast_slack_worst_path_first_and_negative():
    setup, hold = flow.parse_timing(read("flow_timing_fast.txt"), "fast")
    assert setup == pytest.approx(0.90525, abs=1e-9)
    assert hold == pytest.approx(-0.0125, abs=1e-9)


def test_nanosecond_report():
    text = read("flow_timing_fast.txt").replace(" time 1ps", " time 1ns")
    text = text.replace("905.250", "0.905").replace("1801.002", "1.801")
    text = text.replace("-12.500", "-0.013").replace("44.100", "0.044")
    assert flow.parse_timing(text, "fast") == pytest.approx((0.905, -0.013))


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.BenchError, match="corner"):
        flow.parse_timing(read("flow_timing_slow.txt"), "fast")


@pytest.mark.parametrize("name", ["flow_timing_no_hold.txt", "flow_timing_garbled.txt",
                                  "flow_timing_disagree.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(read(name), "slow")


def test_violated_path_with_positive_slack_fails():
    text = read("flow_timing_slow.txt").replace("30.813   slack (MET)", "30.813   slack (VIOLATED)")
    with pytest.raises(flow.BenchError, match="VIOLATED"):
        flow.parse_timing(text, "slow")


def test_timing_report_without_unit_fails():
    with pytest.raises(flow.BenchError, match="unit"):
        flow.parse_timing(read("flow_timing_slow.txt").replace(" time 1ps\n", ""), "slow")


def test_routing_figures():
    figures = flow.parse_routing(read("flow_routing.txt"))
    # fill and tap cells are left out of the count
    assert figures == {"drc_violations": 3, "unrouted_nets": 2, "cells": 1133, "area_um2": 131.0}


@pytest.mark.parametrize("name", ["flow_routing_garbled.txt", "flow_routing_no_unrouted.txt",
                                  "flow_routing_miscount.txt"])
def test_bad_routing_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_routing(read(name))


def test_empty_reports_fail():
    with pytest.raises(flow.BenchError):
        flow.parse_routing("")
    with pytest.raises(flow.BenchError):
        flow.parse_timing("", "slow")


def test_failing_flow_fails_the_bench(monkeypatch, tmp_path, capsys):
    script = tmp_path / "run.sh"
    script.write_text("echo 'ERROR: no route'\nexit 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "SCRIPT", script)
    assert flow.main() != 0
    assert "exit 3" in capsys.readouterr().err


def test_missing_report_fails_the_bench(monkeypatch, tmp_path, capsys):
    script = tmp_path / "run.sh"
    script.write_text("exit 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "SCRIPT", script)
    assert flow.main() != 0
    assert "routing.txt is missing" in capsys.readouterr().err
