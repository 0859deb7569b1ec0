"""Tests of the line-bench figures (model/linefig.py): known answers, both orders, bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linefig  # noqa: E402
from model.measure import MeasureError  # noqa: E402

TP = 2.5e-9


def square(t, first, tp, vdd=1.2, edge=20e-12):
    """A clock with rising edges at first + k*tp and falls half a period later (linear 20 ps edges)."""
    ph = np.mod(t - first, tp)
    v = np.where(ph < tp / 2, vdd, 0.0)
    rise = ph < edge
    v = np.where(rise, vdd * ph / edge, v)
    fall = (ph >= tp / 2) & (ph < tp / 2 + edge)
    v = np.where(fall, vdd * (1 - (ph - tp / 2) / edge), v)
    return np.where(t < first, 0.0, v)


def table(overlaps):
    """Bands whose delay at VREFH grows 10 % a band, with the given overlaps (fractions)."""
    bands = {}
    for k in range(len(overlaps) + 1):
        th = 2.4e-9 * 1.1 ** k
        bands[k] = [th, None]
    for k, ov in enumerate(overlaps):
        bands[k][1] = bands[k + 1][0] * (1 + ov)
    bands[len(overlaps)][1] = bands[len(overlaps)][0] * 1.3
    return {k: tuple(v) for k, v in bands.items()}


def test_band_figures_known_and_worst_in_both_orders():
    for ov in ([0.06, 0.2, 0.2, 0.2], [0.2, 0.2, 0.2, 0.06]):
        f = linefig.band_figures(table(ov))
        assert f["overlap_min_pct"] == pytest.approx(6.0, rel=1e-9, abs=0)
        assert f["tp_lo_ns"] == pytest.approx(2.4, rel=1e-9, abs=0)
        assert f["tp_hi_ns"] == pytest.approx(2.4 * 1.1 ** 4 * 1.3, rel=1e-9, abs=0)


def test_band_figures_bad_input():
    with pytest.raises(MeasureError):
        linefig.band_figures({0: (2e-9, 3e-9)})
    with pytest.raises(MeasureError):
        linefig.band_figures({0: (2e-9, 3e-9), 2: (2.5e-9, 3.5e-9)})
    with pytest.raises(MeasureError):
        linefig.band_figures({0: (2e-9, 3e-9), 1: (-1.0, 3e-9)})


def test_band_figures_worst_band_in_the_middle():
    f = linefig.band_figures(table([0.2, 0.2, 0.04, 0.2, 0.2]))
    assert f["overlap_min_pct"] == pytest.approx(4.0, rel=1e-9, abs=0)


def test_parse_band_lines():
    good = "window: vrefl 0.57\nband 0 delay_at_vrefh 1.7e-09 delay_at_vrefl 2.1e-09\nband 1 delay_at_vrefh 1.9e-09 delay_at_vrefl 2.4e-09\n"
    assert linefig.parse_band_lines(good) == {0: (1.7e-9, 2.1e-9), 1: (1.9e-9, 2.4e-9)}
    for bad in (good.replace("2.4e-09", "x2.4e-09"), good + "band 1 delay_at_vrefh 1e-9 delay_at_vrefl 2e-9\n",
                good.replace("delay_at_vrefl 2.1e-09", "delay_at_vrefl"), "window: only\n"):
        with pytest.raises(MeasureError):
            linefig.parse_band_lines(bad)


def test_line_delay_known_answer_by_count():
    t = np.linspace(0, 40e-9, 40001)
    tap0 = square(t, 1e-9, 2 * TP)
    # delay longer than the launch period: pairing by count, not by the nearest edge
    for d in (2.0e-9, 6.3e-9):
        tap8 = square(t, 1e-9 + d, 2 * TP)
        assert linefig.line_delay(t, tap0, tap8, 0.6) == pytest.approx(d, abs=1e-13)
    # rise and fall delays differ: the mean of the two
    rises = 1e-9 + 2 * TP * np.arange(8)
    falls = rises + TP
    tap0 = steps(t, rises, falls)
    tap8 = steps(t, rises + 2.0e-9, falls + 1.96e-9)
    assert linefig.line_delay(t, tap0, tap8, 0.6) == pytest.approx(1.98e-9, abs=2e-12)


def steps(t, rises, falls, vdd=1.2):
    """A level that goes high at each rise and low at each fall."""
    up = np.searchsorted(rises, t, side="right")
    down = np.searchsorted(falls, t, side="right")
    return np.where(up > down, vdd, 0.0)


def test_line_delay_from_a_start_time():
    t = np.linspace(0, 40e-9, 40001)
    tap0 = square(t, 1e-9, 2 * TP)
    tap8 = square(t, 3e-9, 2 * TP)
    assert linefig.line_delay(t, tap0, tap8, 0.6, t_from=10e-9) == pytest.approx(2e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        linefig.line_delay(t, tap0, tap8, 0.6, t_from=39e-9)


def test_line_delay_bad_input():
    t = np.linspace(0, 40e-9, 40001)
    tap0 = square(t, 1e-9, 2 * TP)
    with pytest.raises(MeasureError):
        linefig.line_delay(t, tap0, 1.2 - tap0, 0.6)           # TAP8 starts high: inverted
    with pytest.raises(MeasureError):
        linefig.line_delay(t, tap0, np.zeros_like(t), 0.6)     # TAP8 never moves
    with pytest.raises(MeasureError):
        linefig.line_delay(t, square(t, 3e-9, 2 * TP), tap0, 0.6)   # TAP8 ahead of TAP0


def test_second_launch_and_secant():
    t = np.linspace(0, 20e-9, 20001)
    launch = square(t, 1e-9, 2 * TP)
    assert linefig.second_launch(t, launch, 0.6) == pytest.approx(1e-9 + TP + 10e-12 - 1e-12, abs=1e-13)
    assert linefig.launch_edge(t, launch, 0.6, 3) == pytest.approx(1e-9 + 2 * TP + 10e-12 - 1e-12, abs=1e-13)
    with pytest.raises(MeasureError):
        linefig.second_launch(t, np.zeros_like(t), 0.6)
    assert linefig.secant([(0.6, 3e-9), (0.7, 2e-9)], 2.5e-9) == pytest.approx(0.65)
    assert linefig.secant([(0.7, 2e-9), (0.6, 3e-9)], 2.5e-9) == pytest.approx(0.65)
    with pytest.raises(MeasureError):
        linefig.secant([(0.6, 3e-9), (0.7, 3e-9)], 2.5e-9)


def test_clock_launch_counts_from_the_clock_with_or_without_the_reset_edge():
    t = np.linspace(0, 30e-9, 30001)
    clk = square(t, 0.3e-9, TP)
    # launch toggles 0.25 ns after every CLK_IN rise from the second on
    launch = square(t, 0.3e-9 + TP + 0.25e-9, 2 * TP)
    with_reset = launch.copy()
    with_reset[(t > 0.5e-9) & (t < 0.6e-9)] = 1.2          # one extra pulse at the reset release
    want = 0.3e-9 + 5 * TP + 0.25e-9 + 10e-12 - 1e-12         # the launch after the sixth CLK_IN rise
    for wave in (launch, with_reset):
        assert linefig.clock_launch(t, clk, wave, 0.6, 6) == pytest.approx(want, abs=2e-12)
    # counted by its own edges, the extra pulse moves the sixth launch edge back by a period
    assert linefig.launch_edge(t, with_reset, 0.6, 6) < linefig.launch_edge(t, launch, 0.6, 6) - TP / 2
    with pytest.raises(MeasureError):
        linefig.clock_launch(t, clk, launch, 0.6, 40)
    with pytest.raises(MeasureError):
        linefig.clock_launch(t, clk, np.zeros_like(t), 0.6, 3)


def test_line_delay_pairs_within_the_run():
    t = np.linspace(0, 20e-9, 20001)
    tap0 = square(t, 1e-9, 2 * TP)
    tap8 = square(t, 1e-9 + 2.4e-9, 2 * TP)
    # the rise after 13 ns is at 16 ns, and its TAP8 rise at 18.4 ns lies inside the run
    assert linefig.line_delay(t, tap0, tap8, 0.6, 13e-9, by_time=True) == pytest.approx(2.4e-9, abs=2e-12)
    # from 16.5 ns the next rise's TAP8 edge falls after the end: the run does not hold that pair
    with pytest.raises(MeasureError):
        linefig.line_delay(t, tap0, tap8, 0.6, 16.5e-9, by_time=True)


def taps(t, shift_ps=None):
    out = []
    for i in range(9):
        d = 1e-9 + i * TP / 8 + (shift_ps[i] * 1e-12 if shift_ps else 0.0)
        out.append(square(t, d, 2 * TP))
    return out


def test_spacing_known_answer():
    t = np.arange(0, 12e-9, 1e-12)
    assert linefig.spacing_err_pct(t, taps(t), TP, 0.5e-9, 0.6) == pytest.approx(0.0, abs=1e-6)
    shift = [0] * 9
    shift[5] = 10.0      # TAP5 10 ps late: spacings 4 and 5 err by 10 ps of 312.5 ps
    assert linefig.spacing_err_pct(t, taps(t, shift), TP, 0.5e-9, 0.6) == pytest.approx(3.2, rel=1e-3, abs=0)
    shift[5] = -20.0     # twice as much, the other sign
    assert linefig.spacing_err_pct(t, taps(t, shift), TP, 0.5e-9, 0.6) == pytest.approx(6.4, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        linefig.spacing_err_pct(t, taps(t)[:8], TP, 0.5e-9, 0.6)


def test_tap_spacings_known_answer_by_edge():
    t = np.arange(0, 12e-9, 1e-12)
    shift = [0] * 9
    shift[1] = 10.0      # TAP1 10 ps late: spacing 1 long, spacing 2 short
    got = linefig.tap_spacings(t, taps(t, shift), 0.5e-9, 0.6)
    for edge in ("rise", "fall"):
        assert [d * 1e12 for d in got[edge]] == pytest.approx(
            [TP / 8 * 1e12 + 10] + [TP / 8 * 1e12 - 10] + [TP / 8 * 1e12] * 6, abs=0.01)
    shift[1], shift[8] = 0.0, -20.0
    got = linefig.tap_spacings(t, taps(t, shift), 0.5e-9, 0.6)
    assert got["rise"][7] * 1e12 == pytest.approx(TP / 8 * 1e12 - 20, abs=0.01)
    assert got["fall"][:7] == pytest.approx([TP / 8] * 7, abs=1e-14)


def test_tap_spacings_rise_and_fall_kept_apart():
    t = np.arange(0, 12e-9, 1e-12)
    waves = taps(t)
    # TAP3 rises 15 ps late and falls on time
    rise_late = square(t, 1e-9 + 3 * TP / 8 + 15e-12, 2 * TP)
    on_time = square(t, 1e-9 + 3 * TP / 8, 2 * TP)
    waves[3] = np.where(np.mod(t - 1e-9 - 3 * TP / 8, 2 * TP) < TP / 2, rise_late, on_time)
    got = linefig.tap_spacings(t, waves, 0.5e-9, 0.6)
    assert (got["rise"][2] - TP / 8) * 1e12 == pytest.approx(15, abs=0.05)
    assert (got["fall"][2] - TP / 8) * 1e12 == pytest.approx(0, abs=0.05)
    assert linefig.spacing_err_pct(t, waves, TP, 0.5e-9, 0.6) == pytest.approx(4.8, abs=0.02)


def test_tap_spacings_bad_input():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        linefig.tap_spacings(t, taps(t)[:8], 0.5e-9, 0.6)
    flat = taps(t)
    flat[4] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        linefig.tap_spacings(t, flat, 0.5e-9, 0.6)


def test_phase_skew_known_answer():
    t = np.arange(0, 14e-9, 1e-12)
    clk = square(t, 0.6e-9, TP)
    launch = square(t, 0.6e-9 + 2 * TP + 0.1e-9, 2 * TP)        # rises at CLK edge 2, falls at edge 3
    tap8 = square(t, 0.6e-9 + 3 * TP + 0.5e-9, 2 * TP)
    a = 0.6e-9 + 3 * TP + 0.55e-9          # SP8 rises 50 ps after TAP8 rises (phase A)
    sp8 = square(t, a, 2 * TP)
    b = 0.6e-9 + 4 * TP + 0.56e-9          # SP8B rises 60 ps after TAP8 falls (phase B)
    sp8b = square(t, b, 2 * TP)
    got = linefig.phase_skew_ps(t, clk, launch, tap8, sp8, sp8b, 0.3e-9, 0.6)
    assert got == pytest.approx(10.0, abs=0.05)


def stepped(plan, t_stop, rise_delays, fall_delays, vdd=1.2, dt=2e-12, edge=20e-12):
    """TAP0 and TAP8 for a band_plan: TAP0 follows each launch 0.5 ns late, TAP8 follows TAP0 by the
    band's delay of that direction (linear 20 ps edges)."""
    t = np.arange(0.0, t_stop + dt, dt)
    events = []
    level = 0.0
    for k, (_, launch) in enumerate(plan):
        for te in launch:
            level = vdd - level
            d = rise_delays[k] if level > 0 else fall_delays[k]
            events.append((te + 0.5e-9, te + 0.5e-9 + d, level))

    def wave(times):
        v = np.zeros_like(t)
        prev = 0.0
        for at, new in times:
            ramp = np.clip((t - at) / edge, 0.0, 1.0)
            v = np.where(t >= at, prev + (new - prev) * ramp, v)
            prev = new
        return v

    tap0 = wave([(a, lv) for a, _, lv in events])
    tap8 = wave([(b, lv) for _, b, lv in events])
    return t, tap0, tap8


def test_band_plan_timing():
    plan, t_stop = linefig.band_plan([1e-9, 2e-9], [2.5e-9, 2.5e-9], [3, 2], settle=1e-9, margin=0.4e-9,
                                     stretch=1.15, start=0.5e-9)
    assert plan[0][0] == pytest.approx(0.5e-9)
    assert plan[0][1] == pytest.approx([1.5e-9, 4.0e-9, 6.5e-9])
    assert plan[1][0] == pytest.approx(6.5e-9 + 1.15e-9 + 0.4e-9)
    assert plan[1][1] == pytest.approx([plan[1][0] + 1e-9, plan[1][0] + 3.5e-9])
    assert t_stop == pytest.approx(plan[1][1][-1] + 2.3e-9 + 0.4e-9)
    # a segment in `through` holds its second edge until the first has crossed TAP8
    held, _ = linefig.band_plan([1e-9, 2e-9], [2.5e-9, 2.5e-9], [3, 3], settle=1e-9, margin=0.4e-9,
                                stretch=1.15, start=0.5e-9, through=(1,))
    assert held[0][1] == pytest.approx(plan[0][1])
    first = held[1][1][0]
    assert held[1][1] == pytest.approx([first, first + 2.3e-9 + 0.4e-9 + 2.5e-9, first + 2.3e-9 + 0.4e-9 + 5e-9])
    for bad in ([], [1e-9, -1e-9], [float("nan")]):
        with pytest.raises(MeasureError):
            linefig.band_plan(bad, [2.5e-9] * len(bad), [3] * len(bad))
    with pytest.raises(MeasureError):
        linefig.band_plan([1e-9], [2.5e-9], [1])
    with pytest.raises(MeasureError):
        linefig.band_plan([1e-9, 1e-9], [2.5e-9, 2.5e-9], [3])
    with pytest.raises(MeasureError):
        linefig.band_plan([1e-9, 1e-9], [2.5e-9, 0.0], [3, 3])


def test_segment_delays_known_answer_and_edge_order():
    rise, fall = [1.0e-9, 2.0e-9, 3.1e-9], [1.2e-9, 2.4e-9, 2.9e-9]
    plan, t_stop = linefig.band_plan([1.3e-9, 2.5e-9, 3.2e-9], [2.5e-9, 2.5e-9, 4e-9], [3, 2, 3])
    t, a, b = stepped(plan, t_stop, rise, fall)
    segs = linefig.segment_delays(t, a, b, 0.6, plan, t_stop)
    # the launch level flips every edge, so segment 1 starts with a fall, segment 2 too
    want = [[rise[0], fall[0], rise[0]], [fall[1], rise[1]], [fall[2], rise[2], fall[2]]]
    for got, exp in zip(segs, want):
        assert got == pytest.approx(exp, abs=2e-12)


def test_segment_delays_refuses_a_late_or_missing_edge():
    plan, t_stop = linefig.band_plan([1.5e-9, 1.5e-9], [2.5e-9, 2.5e-9], [3, 2])
    # band 0's last edge reaches TAP8 after band 1 is set: both segments fail to pair
    t, a, b = stepped(plan, t_stop, [3.0e-9, 1.0e-9], [1.0e-9, 1.0e-9])
    segs = linefig.segment_delays(t, a, b, 0.6, plan, t_stop)
    assert segs[0] is None and segs[1] is None
    t, a, b = stepped(plan, t_stop, [1.0e-9, 1.0e-9], [1.0e-9, 1.0e-9])
    b2 = b.copy()
    b2[(t > plan[1][0]) & (t < t_stop)] = 0.0          # TAP8 stuck low in band 1
    segs = linefig.segment_delays(t, a, b2, 0.6, plan, t_stop)
    assert segs[0] is not None and segs[1] is None
    with pytest.raises(MeasureError):
        linefig.segment_delays(t[: t.size // 2], a[: t.size // 2], b[: t.size // 2], 0.6, plan, t_stop)


def test_line_delay_by_time_after_a_lost_pulse():
    t = np.linspace(0, 40e-9, 40001)
    tap0 = square(t, 1e-9, 2 * TP)
    tap8 = square(t, 1e-9 + 2.2e-9, 2 * TP)
    lost = (t > 3.0e-9) & (t < 6.5e-9)          # TAP8's first pulse never arrives
    tap8_lost = np.where(lost, 0.0, tap8)
    t_from = 15e-9
    assert linefig.line_delay(t, tap0, tap8_lost, 0.6, t_from, by_time=True) == pytest.approx(2.2e-9, abs=2e-12)
    # by count the pairs are off by one launch period
    assert linefig.line_delay(t, tap0, tap8_lost, 0.6, t_from) == pytest.approx(2.2e-9 + 2 * TP, abs=2e-12)
    with pytest.raises(MeasureError):
        linefig.line_delay(t, tap0, np.zeros_like(t), 0.6, t_from, by_time=True)


def test_tp_lo_band0_known_answer():
    assert linefig.tp_lo_band0(1.4628e-9) == pytest.approx(1.4628, rel=1e-9)
    assert linefig.tp_lo_band0(np.float64(2.1717e-9)) == pytest.approx(2.1717, rel=1e-9)


def test_tp_lo_band0_bad_input():
    # missing, garbled, non-positive, not finite, and a delay given in ns instead of s
    for bad in (None, "", "1.46ns", [1.4e-9], 0.0, -1.4e-9, float("nan"), float("inf"), 1.4628):
        with pytest.raises(MeasureError):
            linefig.tp_lo_band0(bad)
