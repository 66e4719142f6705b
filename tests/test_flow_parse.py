import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database><items>
 <item><category>'M1.b'</category></item>
 <item><category>'M1.b'</category></item>
 <item><category>'V1.a'</category></item>
</items></report-database>
"""


def test_drc_items_counts_every_item(tmp_path):
    report = tmp_path / "drc.lyrdb"
    report.write_text(REPORT)
    assert run_flow.drc_items(report) == 3


def test_drc_items_fails_on_a_missing_or_garbled_report(tmp_path):
    with pytest.raises(SystemExit):
        run_flow.drc_items(tmp_path / "absent.lyrdb")
    report = tmp_path / "drc.lyrdb"
    report.write_text("DRC not supported on this platform\n")
    with pytest.raises(SystemExit):
        run_flow.drc_items(report)


def test_figures_takes_signed_values_and_fails_on_a_missing_line(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text("setup_slack_slow_ns = 19.159\nhold_slack_slow_ns = -0.042\n")
    found = run_flow.figures(log, ["setup_slack_slow_ns", "hold_slack_slow_ns"])
    assert found == {"setup_slack_slow_ns": 19.159, "hold_slack_slow_ns": -0.042}
    with pytest.raises(SystemExit):
        run_flow.figures(log, ["setup_slack_fast_ns"])
    log.write_text("hold_slack_slow_ns = nan\n")
    with pytest.raises(SystemExit):
        run_flow.figures(log, ["hold_slack_slow_ns"])


def test_metric_fails_on_a_missing_key_or_a_text_value(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text('{"cells": 497, "area": "N/A"}')
    assert run_flow.metric(report, "cells") == 497
    for key in ("area", "absent"):
        with pytest.raises(SystemExit):
            run_flow.metric(report, key)


def test_die_size_reads_microns_in_both_axes(tmp_path):
    design = tmp_path / "6_final.def"
    design.write_text("UNITS DISTANCE MICRONS 2000 ;\nDIEAREA ( 0 0 ) ( 330560 165280 ) ;\n")
    assert run_flow.die_size(design) == (165.28, 82.64)
    design.write_text("UNITS DISTANCE MICRONS 2000 ;\n")
    with pytest.raises(SystemExit):
        run_flow.die_size(design)
