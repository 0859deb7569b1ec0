"""Tests of make loop's closing line"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("make_loop", ROOT / "tools" / "make_loop.py")
make_loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_loop)

LOG_400 = "note: loop run\nlocked = 1\ntap8_err_ps = 14.412\ndj_pp_ps = 3.376\nsplit_ps = 3.267\n"
LOG_200 = "locked = 0\ntap8_err_ps = 55.3\ndj_pp_ps = 38.443\n"


def test_summary_names_each_frequency_with_its_own_figures():
    runs = {200: make_loop.figures(LOG_200), 400: make_loop.figures(LOG_400)}
    line = make_loop.summary(runs)
    assert line.index("400 MHz locked") < line.index("200 MHz NOT locked")
    assert "14.4 ps" in line.split(";")[0] and "3.4 ps p-p" in line.split(";")[0]
    assert "55.3 ps" in line.split(";")[1] and "38.4 ps p-p" in line.split(";")[1]


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError, match="dj_pp_ps"):
        make_loop.summary({400: make_loop.figures("locked = 1\ntap8_err_ps = 3\n")})
    with pytest.raises(ValueError, match="garbled"):
        make_loop.figures("tap8_err_ps = 1.2.3\n")
