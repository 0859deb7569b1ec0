"""Tests of the line enable bench figures (benches/line_en_post.py): known answers, bad input"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import line_en_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from test_div2 import from_edges  # noqa: E402

VDD, TP = 1.2, 2.5e-9
T = np.arange(0, 75e-9, 5e-12)
T0 = 0.6e-9
TOFF, TON = T0 + 8.25 * TP, T0 + 16.25 * TP
DELAY = 0.34e-9          # reference rise to LAUNCH edge


def clock():
    edges = []
    for n in range(29):
        edges += [T0 + n * TP, T0 + (n + 0.5) * TP]
    return from_edges(edges, t=T)


def waves(last_edge_cycle=9, first_edge_cycle=19, tap0_extra=()):
    """LAUNCH toggles DELAY after every reference rise up to last_edge_cycle and from first_edge_cycle on;
    TAP0 follows 1 ns later, with extra edges inserted."""
    launch = [T0 + n * TP + DELAY for n in range(29) if n <= last_edge_cycle or n >= first_edge_cycle]
    tap0 = sorted([e + 1e-9 for e in launch] + list(tap0_extra))
    return {"clk": clock(), "launch": from_edges(launch, t=T), "tap0": from_edges(tap0, t=T)}


def test_known_stop_and_restart():
    # LINE_EN falls after rise 8; rise 9 re-times it; the launch of rise 10 is the last
    w = waves(last_edge_cycle=10, first_edge_cycle=19)
    assert line_en_post.stop_cycles(T, w, VDD, TP, TOFF, TON) == 1
    # LINE_EN rises after rise 16; rise 17 re-times it; rise 19 starts the line again
    assert line_en_post.restart_cycles(T, w, VDD, TP, TON) == 2


def test_a_launch_that_runs_on_counts_more_and_an_early_restart_less():
    w = waves(last_edge_cycle=12, first_edge_cycle=18)
    assert line_en_post.stop_cycles(T, w, VDD, TP, TOFF, TON) == 3
    assert line_en_post.restart_cycles(T, w, VDD, TP, TON) == 1


def test_a_line_that_never_stops_fails():
    w = waves(last_edge_cycle=28)
    with pytest.raises(MeasureError):
        line_en_post.stop_cycles(T, w, VDD, TP, TOFF, TON)


def test_a_line_that_never_restarts_fails():
    w = waves(first_edge_cycle=40)
    with pytest.raises(MeasureError):
        line_en_post.restart_cycles(T, w, VDD, TP, TON)


def test_clean_restart_and_a_runt_after_it():
    assert line_en_post.restart_runts(T, waves(), VDD, TP, TON) == 0
    runt = T0 + 21 * TP + DELAY + 1e-9 + 0.3e-9
    assert line_en_post.restart_runts(T, waves(tap0_extra=(runt, runt + 0.1e-9)), VDD, TP, TON) >= 2


def test_schedule_known_and_garbled():
    good = "line_en schedule: vdd 1.2 tp 2.5E-09 toff 2.1225E-08 ton 4.1225E-08 tend 7.06E-08"
    s = line_en_post.parse_schedule("x\n" + good + "\n")
    assert s["toff"] == pytest.approx(21.225e-9) and s["ton"] == pytest.approx(41.225e-9)
    for bad in ("", good.replace("ton 4.1225E-08", "ton 1E-09"), good.replace("tp 2.5E-09", "tp x"),
                good + "\n" + good, good.replace(" tend 7.06E-08", "")):
        with pytest.raises(MeasureError):
            line_en_post.parse_schedule(bad)


def test_start_needs_line_en_high_and_vctrl_on_its_preset():
    w = {"line_en": np.array([1.2, 1.2]), "vctrl": np.array([0.66, 0.66]), "prev": np.array([0.66, 0.66])}
    line_en_post.check_start(w, VDD)
    with pytest.raises(MeasureError):
        line_en_post.check_start({**w, "line_en": np.array([0.0, 1.2])}, VDD)
    with pytest.raises(MeasureError):
        line_en_post.check_start({**w, "vctrl": np.array([0.60, 0.66])}, VDD)
