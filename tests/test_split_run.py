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
