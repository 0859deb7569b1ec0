"""Wrong-sign measurement of the fast-start run"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import loopfig
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("wrong_sign_post", ROOT / "benches" / "wrong_sign_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

TP = 2.5e-9
VDD = 1.2
DT = 2e-12
GOOD_LOG = "preset vrefh 0.7247\ntp 2.5e-09\ntstop 3.96e-08\ntend 3.96E-08\n"


def square(t, edges, first_high=False):
    """A 0/VDD wave that toggles at each time in edges (30 ps ramps)."""
    v = np.full(t.size, VDD if first_high else 0.0)
    level = first_high
    for e in edges:
        ramp = np.clip((t - e) / 30e-12 + 0.5, 0.0, 1.0)
        v = np.where(t >= e - 15e-12, VDD * ramp if not level else VDD * (1 - ramp), v)
        level = not level
    return v


def run(delay, steps, cycles=14):
    """Synthetic run: TAP0 toggles each Tp, TAP8 follows after `delay`, one share a cycle a third of
    a period after the closing TAP0 edge, VCTRL steps by steps[n] in the middle of share n."""
    t = np.arange(0.0, (cycles + 3) * TP, DT)
    t0 = 1e-9 + TP * np.arange(cycles + 1)
    tap0 = square(t, t0)
    tap8 = square(t, t0 + delay)
    shr = {"A": [], "B": []}
    vctrl = np.full(t.size, 0.72)
    for n in range(cycles):
        start = t0[n + 1] + TP / 3
        phase = "A" if n % 2 == 0 else "B"
        shr[phase] += [start, start + TP / 3]
        if n < len(steps):
            vctrl = vctrl + steps[n] * (t >= start + TP / 6)
    return t, {"tap0": tap0, "tap8": tap8, "vctrl": vctrl,
               "shr_a": square(t, shr["A"]), "shr_b": square(t, shr["B"])}


def measure_run(t, w):
    shares = post.share_windows(t, w["shr_a"], w["shr_b"], VDD, 0.0)
    errors = loopfig.loop_errors(t, w["tap0"], w["tap8"], TP, skip=0, vdd=VDD)
    return post.updates(t, w["vctrl"], shares, errors)


def test_fast_line_falling_vctrl_is_right():
    t, w = run(0.6 * TP, [-0.01] * 14)
    rows = measure_run(t, w)
    assert len(rows) >= 12
    assert [r[1] for r in rows[:4]] == ["A", "B", "A", "B"]
    assert all(abs(r[2] - (-0.4 * TP)) < 5e-12 for r in rows)
    assert all(abs(r[3] - (-0.01)) < 1e-6 for r in rows)
    assert post.wrong_sign(rows[:12]) == (0, 12)


def test_fast_line_rising_vctrl_is_wrong():
    t, w = run(0.6 * TP, [+0.01] * 14)
    assert post.wrong_sign(measure_run(t, w)[:12]) == (12, 12)


def test_one_wrong_step_counts_once():
    steps = [-0.01] * 14
    steps[5] = +0.004
    t, w = run(0.6 * TP, steps)
    rows = measure_run(t, w)
    assert post.wrong_sign(rows[:12]) == (1, 12)
    assert rows[5][3] == pytest.approx(0.004, abs=1e-6)


def test_slow_line_signs_swap():
    t, w = run(1.3 * TP, [+0.01] * 14)
    rows = measure_run(t, w)
    assert all(r[2] > 0 for r in rows)
    assert post.wrong_sign(rows[:12]) == (0, 12)
    t, w = run(1.3 * TP, [-0.01] * 14)
    assert post.wrong_sign(measure_run(t, w)[:12]) == (12, 12)


def test_errors_inside_the_judge_window_are_not_judged():
    rows = [(0.0, "A", -30e-12, 0.01), (1.0, "B", 30e-12, -0.01), (2.0, "A", -80e-12, 0.01)]
    assert post.wrong_sign(rows) == (1, 1)


def test_share_after_the_other_phase_fails():
    t, w = run(0.6 * TP, [-0.01] * 14)
    w["shr_a"], w["shr_b"] = w["shr_b"], w["shr_a"]
    with pytest.raises(MeasureError):
        measure_run(t, w)


def test_two_shares_of_one_phase_in_a_row_fail():
    t, w = run(0.6 * TP, [-0.01] * 14)
    w["shr_b"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        post.share_windows(t, w["shr_a"], w["shr_b"], VDD, 0.0)


def test_log_values_and_fatal_messages():
    vals = post.check_log(GOOD_LOG)
    assert vals["tp"] == pytest.approx(2.5e-9)
    assert vals["vrefh"] == pytest.approx(0.7247)
    for bad in ("doAnalyses: TRAN:  Timestep too small\n", "simulation aborted\n",
                "Warning : IC on non-existent node - xdut.vctl, ignored\n"):
        with pytest.raises(post.RunError):
            post.check_log(GOOD_LOG + bad)


def test_log_short_run_or_missing_line_fails():
    with pytest.raises(post.RunError):
        post.check_log(GOOD_LOG.replace("tend 3.96E-08", "tend 2.10E-08"))
    with pytest.raises(post.RunError):
        post.check_log(GOOD_LOG.replace("tp 2.5e-09\n", ""))
    with pytest.raises(post.RunError):
        post.check_log(GOOD_LOG.replace("tp 2.5e-09", "tp 2.5e-09x"))


def test_start_must_sit_at_the_preset():
    t = np.array([0.0, 1e-9])
    assert post.check_start(t, np.array([0.7250, 0.7]), np.array([0.7247, 0.7247])) == pytest.approx(0.725)
    with pytest.raises(post.RunError):
        post.check_start(t, np.array([0.62, 0.7]), np.array([0.7247, 0.7247]))
    with pytest.raises(post.RunError):
        post.check_start(t + 1e-12, np.array([0.7247, 0.7]), np.array([0.7247, 0.7247]))
