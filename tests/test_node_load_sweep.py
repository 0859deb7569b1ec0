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


@pytest.mark.parametrize("deck, paths", [("band.sp", ["xsl"]), ("sampler.sp", ["xhold", "xdata"]),
                                         ("noise.sp", ["xdl"]), ("share.sp", ["xdl"]), ("loop.sp", ["xdut.xdl"]),
                                         ("line.sp", ["xdut.xdl"]), ("window.sp", [])])
def test_every_line_of_a_deck_is_found(deck, paths):
    assert sweep.line_paths((ROOT / "benches" / deck).read_text()) == paths


def test_node_caps_go_on_every_node_of_each_line_before_the_control_section():
    text = (ROOT / "benches" / "sampler.sp").read_text()
    out = sweep.with_node_caps(text, 0.75)
    caps = [ln.split() for ln in out.splitlines() if ln.startswith("CADD_")]
    assert len(caps) == 2 * 22 == len({c[1] for c in caps})
    assert ["CADD_xhold_np", "xhold.np", "0", "0.75f"] in caps
    assert ["CADD_xdata_x9_m", "xdata.x9_m", "0", "0.75f"] in caps
    assert out.index("CADD_") < out.index(".control")
    band = sweep.with_node_caps((ROOT / "benches" / "band.sp").read_text(), 1.5)
    assert band.index("CADD_xsl_n8 xsl.n8 0 1.5f") < band.index(".control")
    assert sweep.with_node_caps(text, 0.0) == text
    window = (ROOT / "benches" / "window.sp").read_text()
    assert sweep.with_node_caps(window, 1.0) == window
