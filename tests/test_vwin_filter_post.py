"""Tests of the alternation and drift figures (benches/vwin_filter_post.py)"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import vwin_filter_post as post  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDD = 1.2
SCHEDULE = {"vdd": VDD, "hold": 3e-6, "alternate": 3.5e-6, "drift": 6e-6, "tend": 7.5e-6}
GOOD = "vwin_filter schedule: vdd 1.2 hold 3E-06 alternate 3.5E-06 drift 6E-06 tend 7.5E-06"
T = np.arange(0.0, 7.5e-6 + 0.1e-9, 0.5e-9)
LEVEL = 0.726


def square(t, start, stop, amplitude, period=10e-9):
    """A +-amplitude/2 square of the given period between start and stop, zero elsewhere (phases
    counted in whole samples of T, so that both halves hold as many samples)."""
    step = t[1] - t[0]
    phase = np.round((t - start) / step).astype(int) % int(round(period / step))
    on = (t >= start) & (t < stop)
    return np.where(on, np.where(phase < int(round(period / step)) // 2, amplitude / 2, -amplitude / 2), 0.0)


def run(shift=0.0, delay=70e-9, swing=6e-3, filtered=0.5e-3):
    """VCTRL holds 30 mV below LEVEL but for three passes. HI sets where VCTRL passes LEVEL at
    10 mV/us, where its mean passes LEVEL + shift under the alternation (a quarter period into a
    high half), and `delay` after VCTRL passes LEVEL at 120 mV/us."""
    t = T
    vctrl = np.full(t.size, LEVEL - 0.03)
    for start in (0.5e-6, 3.6025e-6):
        ramp = (t >= start) & (t <= start + 2e-6)
        vctrl[ramp] = LEVEL - 0.01 + 1e4 * (t[ramp] - start)
    drift = t >= 6e-6
    vctrl[drift] = np.minimum(LEVEL - 0.03 + 1.2e5 * (t[drift] - 6e-6), LEVEL + 0.03)
    sets = [1.5e-6, 4.6025e-6 + shift / 1e4, 6.25e-6 + delay]
    clears = [2.6e-6, 5.7e-6, np.inf]
    hi = np.zeros(t.size)
    for start, stop in zip(sets, clears):
        hi[(t >= start) & (t < stop)] = VDD
    vf = vctrl + square(t, 3e-6, 5.5e-6, filtered)
    vctrl = vctrl + square(t, 3e-6, 5.5e-6, swing)
    return t, {"vctrl": vctrl, "vf": vf, "hi": hi, "vrefh": np.full(t.size, 0.725)}


def test_schedule_known_and_garbled():
    print("schedule: one good line; garbled, out of order and repeated lines refused")
    assert post.parse_schedule("x\n" + GOOD + "\n") == SCHEDULE
    for bad in ("", GOOD + "\n" + GOOD, GOOD.replace("3E-06", "x"), GOOD.replace(" tend 7.5E-06", ""),
                GOOD.replace("drift 6E-06", "drift 2E-06"), GOOD.replace("alternate 3.5E-06", "alternate 3.1E-06"),
                GOOD.replace("1.2", "inf")):
        with pytest.raises(MeasureError):
            post.parse_schedule(bad)


def test_known_figures():
    print("figures: 6 mV on VCTRL, 0.5 mV on VF, no shift, 70 ns delay")
    t, waves = run()
    out, level = post.figures(t, waves, SCHEDULE)
    assert level == pytest.approx(LEVEL, abs=0.1e-3)
    assert out["ab_vctrl_mv"] == pytest.approx(6.0, abs=0.05)
    assert out["ab_vf_mv"] == pytest.approx(0.5, abs=0.05)
    assert out["ab_shift_mv"] == pytest.approx(0.0, abs=0.2)
    assert out["drift_delay_ns"] == pytest.approx(70.0, abs=1.0)


@pytest.mark.parametrize("shift, delay", [(-3e-3, 35e-9), (2e-3, 140e-9)])
def test_shift_sign_and_delay(shift, delay):
    print(f"figures: a {1e3 * shift:+.0f} mV shift and a {1e9 * delay:.0f} ns delay read back")
    t, waves = run(shift=shift, delay=delay)
    out, _ = post.figures(t, waves, SCHEDULE)
    assert out["ab_shift_mv"] == pytest.approx(1e3 * shift, abs=0.2)
    assert out["drift_delay_ns"] == pytest.approx(1e9 * delay, abs=1.0)


def test_hi_that_toggles_with_the_alternation_is_refused():
    print("HI: a flag that follows the alternation refused")
    t, waves = run()
    hi = waves["hi"].copy()
    toggling = (t > 4.2e-6) & (t < 4.4e-6) & (((t - 4.2e-6) % 10e-9) < 5e-9)
    hi[toggling] = VDD
    with pytest.raises(MeasureError):
        post.figures(t, dict(waves, hi=hi), SCHEDULE)


def test_hi_out_of_place_or_high_at_start_is_refused():
    print("HI: high at t = 0, never set on the drift, or set before the alternation refused")
    t, waves = run()
    high_at_start = waves["hi"].copy()
    high_at_start[0] = VDD
    with pytest.raises(MeasureError, match="t = 0"):
        post.hi_sets(t, high_at_start, VDD, SCHEDULE)
    with pytest.raises(MeasureError):
        post.hi_sets(t, np.where(t > 6e-6, 0.0, waves["hi"]), VDD, SCHEDULE)
    with pytest.raises(MeasureError):
        post.hi_sets(t, waves["hi"], VDD, dict(SCHEDULE, alternate=4.9e-6))


def test_mean_and_swing_refuse_windows_outside_the_run():
    print("windows: a mean before t = 0 and a swing over too few samples refused")
    t, waves = run()
    with pytest.raises(MeasureError):
        post.mean_before(t, waves["vctrl"], 5e-9)
    with pytest.raises(MeasureError):
        post.swing(t, waves["vctrl"], 8e-6, 9e-6)


def test_main(tmp_path, monkeypatch, capsys):
    print("main: a good run prints the four figures; a short one and a garbled file are refused")
    t, waves = run()
    rows = np.column_stack([t] + [waves[n] for n in post.NAMES])
    np.savetxt(tmp_path / "vwin_filter.txt", rows, fmt="%.12e")
    (tmp_path / "run.log").write_text(GOOD + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    out = capsys.readouterr().out
    for name in ("ab_vctrl_mv = 6.0", "ab_vf_mv = 0.5", "drift_delay_ns = 70."):
        assert name in out, name
    (tmp_path / "run.log").write_text(GOOD.replace("7.5E-06", "8E-06") + "\n")
    with pytest.raises(MeasureError):
        post.main()
    (tmp_path / "run.log").write_text(GOOD + "\n")
    np.savetxt(tmp_path / "vwin_filter.txt", rows[:, :4], fmt="%.12e")
    with pytest.raises(MeasureError):
        post.main()
