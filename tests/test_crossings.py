"""Crossings report parsing"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import crossings  # noqa: E402


def test_rows_met_and_missed():
    text = ("row pfd_slip_quiet, met on the schematic: 0 (at most 0) at ss temp=-40.0\n"
            "noise line\n"
            "row pi_step, missed on the schematic: 0.61 ps (at most 0.5) at ff\n")
    rows = crossings.parse_rows(text)
    assert [(r, v) for r, v, _ in rows] == [("pfd_slip_quiet", "met"), ("pi_step", "missed")]
    assert rows[1][2].startswith("0.61 ps")


def test_garbled_report_gives_no_row():
    assert crossings.parse_rows("Traceback (most recent call last):\nrow without comma\n") == []
