"""tools/line_table.py: the line table from the line bench's log."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import line_table  # noqa: E402

from model import linetable  # noqa: E402

LOG = """\
some ngspice output
window: vrefl 0.597139 vstar 0.660907 vrefh 0.724685 nominal 1 tp 2.5E-09
band 0 delays: 1.70455E-09 at VREFH, 2.09724E-09 at VREFL, 1.83675E-09 at VSTAR
band 0 delay_at_vrefh 1.70455E-09 delay_at_vrefl 2.09724E-09
band 1 delay_at_vrefh 1.87902E-09 delay_at_vrefl 2.31631E-09
search band 1 delay_at_vstar 2.0E-09
"""


def test_known_answer_and_round_trip(tmp_path):
    table = line_table.parse(LOG)
    assert table["vrefl"] == pytest.approx(0.597139) and table["vrefh"] == pytest.approx(0.724685)
    assert table["bands"] == [(1.70455e-9, 2.09724e-9), (1.87902e-9, 2.31631e-9)]
    out = tmp_path / "line_table_tt.csv"
    out.write_text(line_table.render(table, "tt", -3.5e-12, "probe bench sweep", 19e-9, "settling runs"))
    text = out.read_text()
    assert "tools/line_table.py" in text and "--corner tt --samples 0" in text
    assert "# flop_offset_from: probe bench sweep" in text
    loaded = linetable.load(out)
    assert loaded.flop_offset == pytest.approx(-3.5e-12)
    assert loaded.preset_tau == pytest.approx(19e-9)
    assert loaded.t_vrefh[1] == pytest.approx(1.87902e-9)
    assert loaded.t_vrefl[0] == pytest.approx(2.09724e-9)
    assert loaded.vstar == pytest.approx(0.660907)


@pytest.mark.parametrize("change", [
    ("window: vrefl", "window vrefl"),                                   # no window line
    ("nominal 1", "nominal 0"),                                           # a mismatch sample
    ("band 1 delay_at_vrefh", "band 2 delay_at_vrefh"),                   # a gap
    ("delay_at_vrefl 2.31631E-09", "delay_at_vrefl x"),                   # garbled
    ("delay_at_vrefh 1.87902E-09 delay_at_vrefl 2.31631E-09",
     "delay_at_vrefh 2.31631E-09 delay_at_vrefl 1.87902E-09"),            # edges swapped
    ("vstar 0.660907", "vstar 0.8"),                                      # window out of order
])
def test_bad_logs_fail(change):
    with pytest.raises(ValueError):
        line_table.parse(LOG.replace(*change))


@pytest.mark.parametrize("offset, source, tau, tau_source", [
    (2e-9, "run", 19e-9, "run"), (1e-12, "", 19e-9, "run"), (1e-12, "two\nlines", 19e-9, "run"),
    (1e-12, "run", 0.0, "run"), (1e-12, "run", 2e-6, "run"), (1e-12, "run", 19e-9, ""),
])
def test_bad_flop_offsets_and_time_constants_fail(offset, source, tau, tau_source):
    with pytest.raises(ValueError):
        line_table.render(line_table.parse(LOG), "tt", offset, source, tau, tau_source)


def test_duplicate_band_fails():
    with pytest.raises(ValueError):
        line_table.parse(LOG + "band 1 delay_at_vrefh 1.9E-09 delay_at_vrefl 2.3E-09\n")
