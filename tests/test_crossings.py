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


def test_benches_and_blocks_not_run():
    config = {"cell": [{"name": "dl_stage"}, {"name": "bias"}, {"name": "tap_load"},
                       {"name": "bbpd"}],
              "bench": [{"name": "bands", "cell": ["dl_stage", "bias"]},
                        {"name": "loop", "cell": ["dl_stage", "tap_load", "bbpd",
                                                  "INVx1_ASAP7_75t_R"]},
                        {"name": "logic"}]}
    includes = {"bands": {"delay_line"}, "loop": {"delay_line", "tomtapline"}}
    benches, blocks = crossings.not_run(config, {"bands"}, includes)
    assert benches == ["loop", "logic"]
    assert blocks == ["tap_load", "bbpd", "tomtapline"]


def test_not_run_sentence():
    assert crossings.not_run_sentence([], []) == \
        "Every bench of the sign-off has been run at the crossings."
    assert crossings.not_run_sentence(["loop", "logic"], ["tap_load", "tomtapline"]) == (
        "Benches loop and logic of the sign-off have not been run at the crossings, nor have "
        "the blocks that only they hold: tap_load and the whole-loop deck (tomtapline).")
    assert crossings.not_run_sentence(["logic"], []) == \
        "Bench logic of the sign-off has not been run at the crossings."


def test_block_section_is_kept_from_its_heading(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("# Corner crossings\n\n| a |\n\nRows not met: 0.\n\n"
                    f"{crossings.BLOCK_HEADING}\n\nhand lines\n| bbpd | x |\n")
    assert crossings.block_section(str(path)) == [crossings.BLOCK_HEADING, "", "hand lines",
                                                  "| bbpd | x |"]
    path.write_text("# Corner crossings\n\nRows not met: 0.\n")
    assert crossings.block_section(str(path)) == []
    assert crossings.block_section(str(tmp_path / "none.md")) == []
