"""Tests of the split deck runner's reading of a run"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.measure import MeasureError  # noqa: E402

_spec = importlib.util.spec_from_file_location("split_run", ROOT / "benches" / "split_run.py")
split_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(split_run)

TP = 2.5e-9


def output(**change):
    values = {k: 1e-12 * (n + 1) for n, k in enumerate(split_run.KEYS)}
    values.update({"vctrl_start": 0.65, "t_end": 0.6e-9 + 9 * TP})
    values.update(change)
    return "\n".join(f"{k} {v}" for k, v in values.items()) + "\n"


def test_reads_every_figure_in_seconds():
    got = split_run.figures(output(split=-58.7e-12, d_tap0=29.3e-12), 0.65, TP)
    assert got["split"] == pytest.approx(-58.7e-12)
    assert got["d_tap0"] == pytest.approx(29.3e-12)
    assert got["d_launch"] == pytest.approx(1e-12)
    assert set(got) == set(split_run.KEYS)


def test_refuses_a_missed_preset_or_a_short_run():
    with pytest.raises(MeasureError):
        split_run.figures(output(vctrl_start=0.04), 0.65, TP)
    with pytest.raises(MeasureError):
        split_run.figures(output(t_end=0.6e-9 + 8 * TP), 0.65, TP)


def test_refuses_a_missing_or_garbled_line():
    text = output()
    with pytest.raises(MeasureError):
        split_run.figures(text.replace("e_b ", "e_x "), 0.65, TP)
    with pytest.raises(MeasureError):
        split_run.figures(output(split="1.2e-11ps"), 0.65, TP)


def test_needs_pdk_root_and_a_known_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        split_run.Run("tt", 400, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        split_run.Run("nokit", 400, tmp_path)


EXTRACTED = "* cells\n.subckt dl_line IN TAP0 VDD VSS\nX0 TAP0 IN VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n" \
            ".subckt bias EN VDD VSS\n.ends\n"


def test_line_from_takes_dl_line_alone_from_a_netlist(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(EXTRACTED)
    got = split_run.line_from(f)
    assert got.startswith(".subckt dl_line IN TAP0") and got.rstrip().endswith(".ends") and "bias" not in got
    f.write_text(".subckt dl_stage IN OUT\n.ends\n")
    with pytest.raises(MeasureError, match="does not define dl_line"):
        split_run.line_from(f)
    with pytest.raises(MeasureError, match="missing"):
        split_run.line_from(tmp_path / "none.spice")


@pytest.mark.skipif(not (split_run.ROOT / "build" / "cells" / "bias.spice").is_file(), reason="cells not netlisted")
def test_run_takes_the_schematic_line_or_the_given_one(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    split_run.Run("tt", 400, tmp_path / "schematic")
    cells = (tmp_path / "schematic" / "cells.spice").read_text()
    assert ".subckt dl_line " in cells and cells.count(".subckt dl_stage ") == 1
    line = tmp_path / "extracted.spice"
    line.write_text(EXTRACTED)
    split_run.Run("tt", 400, tmp_path / "extracted", line)
    cells = (tmp_path / "extracted" / "cells.spice").read_text()
    assert cells.count(".subckt dl_line ") == 1 and "dl_stage" not in cells and "sg13_lv_nmos w=1u" in cells
