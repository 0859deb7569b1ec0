"""Margin sweep: the figures and the chosen band read from a bench's log"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import node_load_sweep as sweep  # noqa: E402

LOG = """stage: block simulations and the model at ss, 400 MHz
note: band rule: 6 reads, 6 of them simulated: 0@VREFH early, 0@VREFL late
note: band 1: line delay 2.5303 ns at VSTAR for Tp 2.5000 ns
lock_pos = 0.1150
relock_err_ps = 16.25
note: a note = that is no figure
"""


def test_figures_and_band_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert sweep.figures(log) == {"lock_pos": 0.115, "relock_err_ps": 16.25}
    assert sweep.chosen_band(log) == (1, 2.5303)


def test_a_garbled_figure_or_an_empty_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG + "tap8_err_ps = twelve\n")
    with pytest.raises(ValueError):
        sweep.figures(log)
    log.write_text("note: nothing ran\n")
    with pytest.raises(ValueError):
        sweep.figures(log)
    with pytest.raises(ValueError):
        sweep.chosen_band(log)


def test_the_extra_load_is_refused_on_the_tree_itself():
    from tools import wire_files
    assert wire_files.main(["wire_files.py", "--extra-node-ff", "1"]) == 2
