"""benches/probe_post.py: the lock flops' readings of a search probe."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import probe_post  # noqa: E402

from model.measure import MeasureError  # noqa: E402

VDD = 1.2
TP = 2.5e-9
STEP = 1e-12


def square(t, first_rise, period, edge=40e-12):
    """A clock that rises at first_rise and toggles every half period, with linear edges."""
    phase = np.mod(t - first_rise, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    v = VDD * (up - down)
    v[t < first_rise] = 0.0
    return v


def waves(line_delay, d8_high, path=16e-12, vctrl=0.688):
    """TAP0 toggling every Tp (rising every 2 Tp), TAP8 and ITAP8 its copies delayed by the line."""
    t = np.arange(0, 60e-9, STEP)
    tap0 = square(t, 5e-9, 2 * TP)
    tap8 = square(t, 5e-9 + line_delay, 2 * TP)
    itap8 = square(t, 5e-9 + line_delay + path, 2 * TP)
    d8 = np.full_like(t, VDD if d8_high else 0.0)
    w = {"tap0": tap0, "tap8": tap8, "itap8": itap8, "d8": d8, "d4": np.zeros_like(t),
         "vctrl": np.full_like(t, vctrl), "vrefh": np.full_like(t, 0.689), "prev": np.full_like(t, 0.689)}
    return t, w


def test_known_lead_and_path():
    # ITAP8 falls 2.394 ns after TAP0's fall, which comes Tp before its rise: a 106 ps lead
    t, w = waves(2.378e-9, False)
    rows = probe_post.readings(t, w, VDD, TP, 12e-9, 8)
    assert len(rows) == 8
    late, lead, residue, path = probe_post.figures(rows, 0.689)
    assert late == 0
    assert lead == pytest.approx(106e-12, abs=1e-12)
    assert path == pytest.approx(16e-12, abs=1e-12)
    assert residue == pytest.approx(1e-3, abs=1e-6)


def test_late_line_has_negative_lead_and_counts_late():
    t, w = waves(2.6e-9, True)
    late, lead, _, _ = probe_post.figures(probe_post.readings(t, w, VDD, TP, 12e-9, 8), 0.689)
    assert late == 8
    assert lead == pytest.approx(-116e-12, abs=1e-12)


def test_d4_counts_as_late():
    t, w = waves(2.378e-9, False)
    w["d4"] = np.full_like(t, VDD)
    assert probe_post.figures(probe_post.readings(t, w, VDD, TP, 12e-9, 8), 0.689)[0] == 8


def test_smallest_lead_and_largest_residue_in_either_order():
    rows = [(0, False, False, 50e-12, 0.680, 0), (0, False, False, 20e-12, 0.688, 0)]
    for order in (rows, rows[::-1]):
        _, lead, residue, _ = probe_post.figures(order, 0.689)
        assert lead == pytest.approx(20e-12) and residue == pytest.approx(9e-3)


def test_undecided_flop_output_fails():
    t, w = waves(2.378e-9, False)
    w["d8"] = np.full_like(t, 0.5 * VDD)
    with pytest.raises(MeasureError):
        probe_post.readings(t, w, VDD, TP, 12e-9, 8)


def test_too_few_edges_fail():
    t, w = waves(2.378e-9, False)
    with pytest.raises(MeasureError):
        probe_post.readings(t, w, VDD, TP, 12e-9, 20)


def test_missing_itap8_edge_fails():
    t, w = waves(2.378e-9, False)
    w["itap8"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        probe_post.readings(t, w, VDD, TP, 12e-9, 8)


def test_log_values_and_short_run():
    log = ("preset vctrl 0.688 vrefl 0.57 vrefh 0.689\ntp 2.5E-09\ntstep 1E-09\ntread 1.2E-08\n"
           "nread 8\ntstop 5.45E-08\ntend 5.45E-08\n")
    assert probe_post.check_log(log)["nread"] == 8
    with pytest.raises(probe_post.RunError):
        probe_post.check_log(log.replace("tend 5.45E-08", "tend 4E-08"))
    with pytest.raises(probe_post.RunError):
        probe_post.check_log(log.replace("tp 2.5E-09\n", ""))
    with pytest.raises(probe_post.RunError):
        probe_post.check_log(log + "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(probe_post.RunError):
        probe_post.check_log(log.replace("nread 8", "nread 7.5"))


def test_start_must_sit_at_the_preset():
    t = np.array([0.0, 1e-9])
    assert probe_post.check_start(t, np.array([0.689, 0.689]), np.array([0.689, 0.689])) == 0.689
    with pytest.raises(probe_post.RunError):
        probe_post.check_start(t, np.array([0.60, 0.689]), np.array([0.689, 0.689]))
