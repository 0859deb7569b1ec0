"""Tests of the line bench's deck parameters and band bits"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

_spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line_bench.py")
line_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(line_bench)

DECK = "* title\n.param tp={1e-6/fref_mhz} vc=0.65 bcode=0\nRVC VCS VC 100\n.param tmax={tp/50}\n"


def test_set_params_replaces_each_value_once():
    out = spicerun.set_params(DECK, vc="0.712300", bcode=13)
    assert ".param tp={1e-6/fref_mhz} vc=0.712300 bcode=13" in out
    assert "RVC VCS VC 100" in out
    out = spicerun.set_params(DECK, tmax="1e-11")
    assert ".param tmax=1e-11" in out


def test_set_params_refuses_unknown_or_repeated_names():
    with pytest.raises(MeasureError):
        spicerun.set_params(DECK, vdd=1.2)
    with pytest.raises(MeasureError):
        spicerun.set_params(DECK + ".param vc=0.7\n", vc=0.6)


def test_band_bits(tmp_path):
    top = tmp_path / "moltap.spice"
    top.write_text(".subckt moltap CLK_IN RST_N B0 B1 B2 B3 B4 B5 TAP1 VDD VSS\n.ends\n")
    assert spicerun.band_bits(top) == 6
    top.write_text(".subckt moltap CLK_IN B0 B2 B1 VDD VSS\n.ends\n")
    with pytest.raises(MeasureError):
        spicerun.band_bits(top)
    top.write_text(".subckt other CLK_IN B0 B1\n.ends\n")
    with pytest.raises(MeasureError):
        spicerun.band_bits(top)
    assert spicerun.band_bits() in (4, 6)


def test_check_log_and_end():
    spicerun.check_log("Circuit: x\nNo. of Data Rows : 12\n")
    for bad in ("Warning: timestep too small; time = 1e-9", "simulation aborted", "Warning: IC on non-existent node x"):
        with pytest.raises(MeasureError):
            spicerun.check_log("Circuit: x\n" + bad + "\n")
    spicerun.check_end([0.0, 1e-9, 2e-9], 2e-9)
    with pytest.raises(MeasureError):
        spicerun.check_end([0.0, 1e-9, 1.5e-9], 2e-9)
    with pytest.raises(MeasureError):
        spicerun.check_end([], 2e-9)


def test_grab():
    out = "vrefl 0.597\nvstar 0.661\nvstar 0.662\n"
    assert spicerun.grab(out, "vrefl", 1) == [0.597]
    with pytest.raises(MeasureError):
        spicerun.grab(out, "vstar", 1)
    with pytest.raises(MeasureError):
        spicerun.grab("vrefl x0.5\n", "vrefl")
