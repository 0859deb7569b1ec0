"""Standby and wake bench: clock, relock errors, deck"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("moltap_bench", ROOT / "benches" / "moltap_bench.py")
moltap_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(moltap_bench)

from model import loopfig, spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

TP = 2.5e-9
VDD = 1.2
EDGE = 20e-12
STEP = 2e-12


def square(t, edges):
    """A trace that starts low and toggles at each edge time, with linear 20 ps edges."""
    v = np.zeros_like(t)
    level = 0.0
    for te in edges:
        target = VDD - level
        ramp = np.clip((t - (te - EDGE / 2)) / EDGE, 0.0, 1.0)
        v = np.where(t >= te - EDGE / 2, level + (target - level) * ramp, v)
        level = target
    return v


def wake_run(e_before, e_after, gap=40e-9):
    """TAP0 and TAP8 of a locked run, a stop and a wake: e_before[k] and e_after[k] are the errors of
    the launches before standby and after the wake (TAP8 edge k against TAP0 edge k + 1)."""
    pre = [1e-9 + k * TP for k in range(len(e_before))]
    t_stby = pre[-2] + TP / 4
    t_wake = pre[-1] + 2 * TP + gap
    post = [t_wake + 2 * TP + k * TP for k in range(len(e_after) + 1)]
    tap0 = pre + post
    tap8 = [pre[k] + TP + e for k, e in enumerate(e_before)]
    tap8 += [post[k + 1] + e for k, e in enumerate(e_after)]
    t = np.arange(0.0, post[-1] + 2 * TP, STEP)
    return t, square(t, tap0), square(t, tap8), t_stby, t_wake


def locked(n):
    return [3e-12 if k % 2 == 0 else -2e-12 for k in range(n)]


def test_wake_errors_known_answer_and_sign():
    print("wake errors: a decaying relock of known size")
    e_after = [40e-12 * 0.7 ** k * (1 if k % 2 == 0 else -1) for k in range(24)]
    t, tap0, tap8, t_stby, t_wake = wake_run(locked(16), e_after)
    res = moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, 0.5e-9, t_stby, t_wake)
    assert res["e"][:22] == pytest.approx(e_after[:22], abs=0.05e-12)
    assert res["relock_s"] == pytest.approx(max(abs(e) for e in e_after[11:20]), rel=1e-3)
    assert res["before_e"][-4:] == pytest.approx([3e-12, -2e-12, 3e-12, -2e-12], abs=0.05e-12)
    assert list(res["phase"][:2]) == ["A", "B"]

    # the same run with every wake error of the other sign
    t, tap0, tap8, t_stby, t_wake = wake_run(locked(16), [-e for e in e_after])
    flipped = moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, 0.5e-9, t_stby, t_wake)
    assert flipped["e"][0] == pytest.approx(-40e-12, abs=0.05e-12)
    assert flipped["relock_s"] == pytest.approx(res["relock_s"], rel=1e-3)


@pytest.mark.parametrize("a, b", [(9e-12, -15e-12), (15e-12, -9e-12)])
def test_wake_errors_worst_of_both_phases_inside_the_window(a, b):
    print(f"wake errors: cycle 12 {a * 1e12:.0f} ps, cycle 13 {b * 1e12:.0f} ps")
    e_after = [1e-12] * 24
    e_after[10] = 50e-12        # cycle 11, before the window
    e_after[20] = -50e-12       # cycle 21, after it
    e_after[11], e_after[12] = a, b
    t, tap0, tap8, t_stby, t_wake = wake_run(locked(16), e_after)
    res = moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, 0.5e-9, t_stby, t_wake)
    assert res["relock_s"] == pytest.approx(15e-12, rel=1e-3)


def test_wake_errors_refuse_a_short_or_missing_wake():
    print("wake errors: too few cycles after the wake, none at all, a garbled trace")
    t, tap0, tap8, t_stby, t_wake = wake_run(locked(16), [1e-12] * 12)
    with pytest.raises(MeasureError, match="after the wake"):
        moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, 0.5e-9, t_stby, t_wake)
    t, tap0, tap8, t_stby, t_wake = wake_run(locked(16), [1e-12] * 24)
    with pytest.raises(MeasureError, match="no TAP0 edge"):
        moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, 0.5e-9, t_stby, t[-1])
    with pytest.raises(MeasureError, match="before standby"):
        moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, t_stby - 2 * TP, t_stby, t_wake)
    tap8 = tap8.copy()
    tap8[len(tap8) // 2] = np.nan
    with pytest.raises(MeasureError):
        moltap_bench.wake_errors(t, tap0, tap8, TP, VDD, 0.5e-9, t_stby, t_wake)


def test_wake_clock_holds_the_step_only_while_it_runs():
    print("wake clock: points while the clock runs, none while it stands")
    before = [0.6e-9 + n * TP for n in range(6)]
    after = [2e-6 + n * TP for n in range(5)]
    text = moltap_bench.wake_clock_pwl(before, after, TP, VDD, TP / 50)
    words = text.split()
    t = np.array([float(x) for x in words[::2]])
    v = np.array([float(x) for x in words[1::2]])
    stop = before[-1] + TP / 2 + 60e-12
    assert not np.any((t > stop * (1 + 1e-9)) & (t < after[0] * (1 - 1e-9)))
    # the clock's own 60 ps edges are the only longer steps while it runs
    running = np.diff(t)[np.diff(t) < 1e-6]
    assert running.max() <= 60e-12 * (1 + 1e-6)
    assert np.median(running) == pytest.approx(TP / 50, rel=1e-6)

    # the same waveform as the plain clock
    plain = loopfig.clock_pwl(before + after, TP, VDD).split()
    tp_, vp = np.array([float(x) for x in plain[::2]]), np.array([float(x) for x in plain[1::2]])
    probe = np.concatenate((np.linspace(0, stop + TP, 997), np.linspace(after[0] - TP, after[-1] + TP, 997)))
    assert np.allclose(np.interp(probe, t, v), np.interp(probe, tp_, vp), atol=1e-6)
    assert len(re.findall(r"\S+ \S+", text)) == t.size
    with pytest.raises(MeasureError):
        moltap_bench.wake_clock_pwl(before, [before[-1] + TP / 2], TP, VDD, TP / 50)
    with pytest.raises(MeasureError):
        moltap_bench.wake_clock_pwl(before, [], TP, VDD, TP / 50)


def test_wake_deck_takes_its_parameters_and_drives_standby_through_a_resistor():
    print("wake deck: parameters, band files, STBY's two edges, the vectors that the bench reads")
    text = spicerun.deck_text(ROOT / "benches" / "standby_wake.sp")
    assert text.startswith("* moltap ")
    params = {"bcode": 4, "psel": 1, "trel": "1e-08", "tstby": "6e-08", "twake": "1.01e-05", "tstop": "1.02e-05"}
    out = spicerun.set_params(text, **params)
    for name, value in params.items():
        assert re.search(rf"^\.param .*\b{name}={re.escape(str(value))}(\s|$)", out, re.M)
    assert ".include band_bits.inc" in text and ".include band_ports.inc" in text
    assert ".include wake_clock.inc" in text
    assert re.search(r"^VSB SBS 0 PWL\(.*\{tstby\}.*\{twake\}.*\)$", text, re.M)
    assert re.search(r"^RSTB SBS STBY 1k$", text, re.M)
    wrdata = re.search(r"^wrdata standby_wake.txt (.*)$", text, re.M).group(1)
    assert len(re.findall(r"v\(", wrdata)) == 13
