"""Tests of verif/logic.py, which runs the sequencer's testbench and reset test."""

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "verif"))

import logic  # noqa: E402

NAMES = ["failures", "checks"]


def test_figures_are_read():
    text = "FAIL at 290.000 ms: run high while p2 low\nfailures = 3\nchecks = 1500\n$finish\n"
    assert logic.figures(text, NAMES) == {"failures": 3, "checks": 1500}


def test_missing_figure_fails():
    with pytest.raises(logic.RunError):
        logic.figures("checks = 1500\n", NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(logic.RunError):
        logic.figures("failures = 0\nfailures = 2\nchecks = 10\n", NAMES)


@pytest.mark.parametrize("text", ["failures = x\nchecks = 10\n", "failures = 0.5\nchecks = 10\n",
                                  "failures =\nchecks = 10\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(logic.RunError):
        logic.figures(text, NAMES)


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\"); end\n")
    with pytest.raises(logic.RunError):
        logic.simulate(tmp_path, "broken", [source], NAMES)


def test_run_that_stops_early_fails(tmp_path):
    source = tmp_path / "early.sv"
    source.write_text("module early; initial begin $display(\"failures = 0\"); $finish; end endmodule\n")
    with pytest.raises(logic.RunError):
        logic.simulate(tmp_path, "early", [source], NAMES)
