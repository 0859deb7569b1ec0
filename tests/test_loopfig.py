"""Tests of the sampler and loop figures (model/loopfig.py): known answers, slips, bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loopfig, spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from test_linefig import square  # noqa: E402

TP = 2.5e-9
VDD = 1.2


def test_loop_errors_known_answer_and_slip():
    t = np.arange(0, 40e-9, 1e-12)
    tap0 = square(t, 1e-9, 2 * TP)
    tap8 = square(t, 1e-9 + TP + 7e-12, 2 * TP)
    r = loopfig.loop_errors(t, tap0, tap8, TP, VDD, skip=0)
    assert np.allclose(r["e"], 7e-12, atol=2e-14) and not r["slip"]
    assert list(r["phase"][:2]) == ["A", "B"]
    late = square(t, 1e-9 + TP - 7e-12, 2 * TP)     # the other sign
    assert np.allclose(loopfig.loop_errors(t, tap0, late, TP, VDD, skip=0)["e"], -7e-12, atol=2e-14)
    cut = tap8.copy()
    cut[(t > 20e-9) & (t < 26e-9)] = 0.0            # a swallowed pulse: a slip
    assert loopfig.loop_errors(t, tap0, cut, TP, VDD, skip=0)["slip"]


def test_loop_errors_wide_window_pairs_a_very_fast_line():
    t = np.arange(0, 40e-9, 1e-12)
    tap0 = square(t, 1e-9, 2 * TP)
    fast = square(t, 1e-9 + 0.35 * TP, 2 * TP)      # the line at 0.35 Tp: error -0.65 Tp
    r = loopfig.loop_errors(t, tap0, fast, TP, VDD, skip=0, window=(0.1, 1.9))
    assert np.allclose(r["e"], -0.65 * TP, atol=2e-14) and not r["slip"]
    with pytest.raises(MeasureError):
        loopfig.loop_errors(t, tap0, fast, TP, VDD, skip=0)


def test_loop_errors_cross_at_half_the_corner_supply():
    # 200 ps edges at 1.26 V: crossing at 0.6 V instead of 0.63 V would move rising edges 4.8 ps
    # early and falling edges 4.8 ps late, splitting phase A from phase B by about 19 ps
    t = np.arange(0, 40e-9, 1e-12)
    tap0 = square(t, 1e-9, 2 * TP, vdd=1.26, edge=200e-12)
    tap8 = square(t, 1e-9 + TP + 7e-12, 2 * TP, vdd=1.26, edge=200e-12)
    r = loopfig.loop_errors(t, tap0, tap8, TP, 1.26, skip=0)
    assert np.allclose(r["e"], 7e-12, atol=5e-14)
    wrong = loopfig.loop_errors(t, tap0, tap8, TP, 1.2, skip=0)
    assert np.ptp(wrong["e"]) > 15e-12


def test_kick_size():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.6 + 0.01 * (t > 5e-9)
    assert loopfig.kick_size(t, v, 5e-9) == pytest.approx(0.01, abs=1e-9)
    assert loopfig.kick_size(t, 0.6 - 0.02 * (t > 5e-9), 5e-9) == pytest.approx(-0.02, abs=1e-9)
    with pytest.raises(MeasureError):
        loopfig.kick_size(t, v, 20e-9)


def test_paired_delays_pair_by_count_through_a_chain_longer_than_the_spacing():
    # edges 2.5 ns apart through a 3.3 ns chain: the first output edge after each source edge but the
    # last is the earlier edge's, so pairing by time would read 0.8 ns
    src = np.array([5e-9, 7.5e-9, 10e-9, 12.5e-9])
    dirs = np.array([1, -1, 1, -1])
    d = loopfig.paired_delays(src, dirs, src + [3.4e-9, 3.3e-9, 3.3e-9, 3.3e-9], dirs)
    assert d == pytest.approx([3.4e-9, 3.3e-9, 3.3e-9, 3.3e-9])


def test_paired_delays_refuse_a_lost_an_extra_or_a_turned_edge():
    src = np.array([5e-9, 7.5e-9, 10e-9, 12.5e-9])
    dirs = np.array([1, -1, 1, -1])
    out = src + 3.3e-9
    with pytest.raises(MeasureError, match="3 output edges"):
        loopfig.paired_delays(src, dirs, out[:3], dirs[:3])
    with pytest.raises(MeasureError, match="before the first source"):
        loopfig.paired_delays(src, dirs, np.concatenate(([4e-9], out[1:])), dirs)
    with pytest.raises(MeasureError, match="other way"):
        loopfig.paired_delays(src, dirs, out, -dirs)
    with pytest.raises(MeasureError, match="before its own"):
        loopfig.paired_delays(src, dirs, np.array([6e-9, 7e-9, 14e-9, 15e-9]), dirs)
    with pytest.raises(MeasureError):
        loopfig.paired_delays([], [], out, dirs)


def test_clock_pwl_step_and_order():
    txt = loopfig.clock_pwl([1e-9, 3.5e-9, 6e-9], TP, VDD, step_after=2, step=0.1e-9)
    nums = [float(x) for x in txt.split()]
    times = nums[0::2]
    assert 6.1e-9 in [round(x, 15) for x in times]
    with pytest.raises(MeasureError):
        loopfig.clock_pwl([3e-9, 1e-9], TP, VDD)


def sampler_waves(e_list, s=8e9, hold_after=100e-12):
    """TAP0 square; data TAP8 edges at the next TAP0 edge + e; each amp ramps at s from its TAP8 edge
    until its hold, which falls hold_after after the TAP0 edge. Held level = VDD - s (hold_after - e)."""
    t = np.arange(0, (len(e_list) + 4) * TP, 1e-12)
    first = 1e-9
    tap0 = square(t, first, 2 * TP)
    t0 = first + TP * np.arange(len(e_list) + 3)
    va = np.full_like(t, VDD)
    vb = np.full_like(t, VDD)
    trka = np.full_like(t, VDD)
    trkb = np.full_like(t, VDD)
    tap8 = np.zeros_like(t)
    level = 0.0
    for j, e in enumerate(e_list):
        k = j + 1
        te = t0[k] + e
        falling_tap0 = (k % 2 == 1)          # TAP0 falls at odd k: phase A data rises there
        amp, trk = (va, trka) if falling_tap0 else (vb, trkb)
        level = VDD if falling_tap0 else 0.0
        tap8 = np.where(t >= te, level, tap8) if j == 0 else np.where(t >= te, level, tap8)
        th = t0[k] + hold_after
        seg = (t >= te) & (t < th)
        amp[seg] = VDD - s * (t[seg] - te)
        held = VDD - s * (th - te)
        amp[(t >= th) & (t < t0[k] + TP)] = held
        trk[(t >= th) & (t < t0[k] + TP)] = 0.0
    w = {"tap0": tap0, "tap8": tap8, "va": va, "vb": vb, "trka": trka, "trkb": trkb}
    return t, w


def test_sampler_known_answer():
    offs = [x * 1e-12 for x in (-60, -40, -20, -10, -10, 0, 0, 10, 10, 20, 20, 40)]
    t, w = sampler_waves(offs)
    f = loopfig.sampler_figures(t, w, TP, VDD)
    assert f["held_slope"] == pytest.approx(8e9, rel=0.02, abs=0)
    # TAP0 (20 ps linear edges) crosses VDD/2 10 ps after its edge starts, TAP8 is a step: e reads
    # 10 ps low, so zero error holds 90 ps of ramp
    assert f["v_star_a"] == pytest.approx(VDD - 8e9 * 90e-12, abs=0.005)
    assert f["v_star_b"] == pytest.approx(VDD - 8e9 * 90e-12, abs=0.005)
    assert f["amp_slope"] == pytest.approx(8e9, rel=0.02, abs=0)
    # the sample read as e = 0 starts its ramp 90 ps before the hold; VDD - 30 mV is 3.75 ps into it
    assert f["hold_offset"] == pytest.approx(86.25e-12, abs=1.5e-12)
    w2 = dict(w)
    w2["trka"] = np.full_like(t, VDD)      # no hold edge at all
    with pytest.raises(MeasureError):
        loopfig.sampler_figures(t, w2, TP, VDD)


# ---- band bits, periodic edges, held table ------------------------------------------------

@pytest.mark.parametrize("nb", [4, 6])
def test_band_bits_counts_the_ports(nb, tmp_path):
    bits = " ".join(f"B{k}" for k in range(nb))
    top = tmp_path / "moltap.spice"
    top.write_text(f"* top\n.subckt moltap CLK_IN RST_N EN STBY SHARE_EN PRE {bits} TAP1 TAP8\n+ D4 VCTRL VDD VSS\nX1 a b c\n.ends\n")
    assert spicerun.band_bits(top) == nb
    top.write_text(f".subckt moltap CLK_IN PRE\n+ {bits}\n+ TAP1 VDD VSS\n.ends\n")
    assert spicerun.band_bits(top) == nb


@pytest.mark.parametrize("text", [
    ".subckt dl_line IN B0 B1 VDD VSS\n.ends\n",            # no moltap
    ".subckt moltap CLK_IN TAP1 VDD VSS\n.ends\n",           # no band port
    ".subckt moltap CLK_IN B0 B2 B3 VDD VSS\n.ends\n",       # a bit missing
    ".subckt moltap CLK_IN B0 B1 B1 VDD VSS\n.ends\n",       # a bit twice
])
def test_band_bits_refuses(text, tmp_path):
    top = tmp_path / "moltap.spice"
    top.write_text(text)
    with pytest.raises(MeasureError):
        spicerun.band_bits(top)


def test_periodic_edges_extends_both_directions():
    duty = 7e-12                                   # falling edges sit 7 ps late of the half period
    n = np.arange(6)
    t = 1e-9 + n * TP + np.where(n % 2, duty, 0.0)
    d = np.where(n % 2, -1, 1)
    te, de = loopfig.periodic_edges(t, d, TP, 10)
    assert np.allclose(te[:6], t, rtol=0, atol=1e-16)
    assert te[9] == pytest.approx(1e-9 + 9 * TP + duty, abs=1e-16)
    assert te[8] == pytest.approx(1e-9 + 8 * TP, abs=1e-16)
    assert list(de[:4]) == [1, -1, 1, -1]
    fd = loopfig.periodic_edges(t[1:], d[1:], TP, 4)[1]
    assert list(fd) == [-1, 1, -1, 1]


def test_periodic_edges_refuses():
    n = np.arange(6)
    t = 1e-9 + n * TP
    d = np.where(n % 2, -1, 1)
    bent = t.copy()
    bent[4] += 2e-12                               # one edge 2 ps off its period
    with pytest.raises(MeasureError):
        loopfig.periodic_edges(bent, d, TP, 10)
    with pytest.raises(MeasureError):
        loopfig.periodic_edges(t[:3], d[:3], TP, 10)
    with pytest.raises(MeasureError):
        loopfig.periodic_edges(t, np.ones(6, int), TP, 10)


def test_held_table_merges_phases_about_their_own_v_star():
    e = np.array([-100e-12, -20e-12, 0.0, 20e-12, 100e-12])
    a = np.c_[e, 0.6 + 8e9 * np.clip(e, -40e-12, 40e-12)]          # saturates past 40 ps
    b = np.c_[e + 5e-12, 0.61 + 8e9 * np.clip(e + 5e-12, -40e-12, 40e-12)]
    te, dv = loopfig.held_table(a, b, 0.6, 0.61)
    assert np.all(np.diff(te) > 0) and np.all(np.diff(dv) >= 0)
    assert np.interp(20e-12, te, dv) == pytest.approx(0.16, abs=1e-9)
    assert np.interp(-20e-12, te, dv) == pytest.approx(-0.16, abs=1e-9)
    assert dv[-1] == pytest.approx(0.32, abs=1e-9) and dv[0] == pytest.approx(-0.32, abs=1e-9)
    te2, dv2 = loopfig.held_table(b, a, 0.61, 0.6)                   # the phases in the other order
    assert np.allclose(te2, te) and np.allclose(dv2, dv)
    with pytest.raises(MeasureError):
        loopfig.held_table(a[:1], b, 0.6, 0.61)
    with pytest.raises(MeasureError):
        loopfig.held_table(np.c_[e, e * np.nan], b, 0.6, 0.61)


def with_shares(t, w, open_after=100e-12, tau=50e-12, target=0.5):
    """Add share pulses: each hold's amplifier opens its share open_after the hold, and the held node
    then moves to `target` with time constant tau (half way at tau ln 2)."""
    w = dict(w)
    for amp, trk, shr in (("va", "trka", "shra"), ("vb", "trkb", "shrb")):
        v = w[amp].copy()
        s = np.zeros_like(t)
        for th in loopfig.crossings(t, w[trk], VDD / 2, "fall"):
            to = th + open_after
            seg = (t >= to) & (t < to + 0.9 * TP)
            s[seg] = VDD
            held = np.interp(to, t, v)
            v[seg] = target + (held - target) * np.exp(-(t[seg] - to) / tau)
        w[amp], w[shr] = v, s
    return w


def test_sampler_share_instant_and_table():
    offs = [x * 1e-12 for x in (-60, -40, -20, -10, -10, 0, 0, 10, 10, 20, 20, 40)]
    t, w = sampler_waves(offs)
    w = with_shares(t, w)
    f = loopfig.sampler_figures(t, w, TP, VDD, share=True)
    # TAP0 crosses VDD/2 10 ps into its edge: the hold is 90 ps after that crossing
    assert f["share_from_tap0"] == pytest.approx(90e-12 + 100e-12 + 50e-12 * np.log(2), abs=1.5e-12)
    assert f["held_slope"] == pytest.approx(8e9, rel=0.02, abs=0)
    assert np.all(np.diff(f["table_e"]) > 0) and np.all(np.diff(f["table_dv"]) >= 0)
    assert np.interp(20e-12, f["table_e"], f["table_dv"]) == pytest.approx(8e9 * 20e-12, abs=0.01)
    slow = loopfig.sampler_figures(t, with_shares(t, sampler_waves(offs)[1], tau=100e-12), TP, VDD, share=True)
    assert slow["share_from_tap0"] - f["share_from_tap0"] == pytest.approx(50e-12 * np.log(2), abs=1.5e-12)
    w2 = dict(w)
    w2["shra"] = np.zeros_like(t)
    w2["shrb"] = np.zeros_like(t)          # SHARE_EN on but no share ever opens
    with pytest.raises(MeasureError):
        loopfig.sampler_figures(t, w2, TP, VDD, share=True)


def test_release_known_answer():
    t = np.arange(0, 20e-9, 5e-12)
    pre = VDD * np.clip((10.06e-9 - t) / 60e-12, 0, 1)          # falls from 10.00 to 10.06 ns
    prev = 0.661 - 0.03 * (1 - pre / VDD) + 0.037 * (t > 10.06e-9)   # PREV follows PRE's edge
    when, preset = loopfig.release(t, pre, prev, VDD)
    assert when == pytest.approx(10.03e-9, abs=2e-12)
    assert preset == pytest.approx(0.661, abs=1e-6)


def test_release_refuses():
    t = np.arange(0, 20e-9, 5e-12)
    prev = np.full(t.size, 0.661)
    with pytest.raises(MeasureError):
        loopfig.release(t, np.full(t.size, VDD), prev, VDD)      # never released
    twice = VDD * ((t < 5e-9) | ((t > 8e-9) & (t < 10e-9)))
    with pytest.raises(MeasureError):
        loopfig.release(t, twice, prev, VDD)
    with pytest.raises(MeasureError):
        loopfig.release(t, VDD * (t > 5e-9), prev, VDD)          # rises, never falls
    with pytest.raises(MeasureError):
        loopfig.release(t, np.array([]), prev, VDD)              # missing waveform
    with pytest.raises(MeasureError):
        loopfig.release(t, VDD * (t < 5e-9), np.array([]), VDD)


def test_check_start():
    loopfig.check_start(0.6625, 0.6624, 225e-12, late=True)
    loopfig.check_start(0.6625, 0.6624, -415e-12, late=False)
    with pytest.raises(MeasureError, match="off the preset"):
        loopfig.check_start(0.6654, 0.6624, 225e-12, late=True)       # 3 mV above
    with pytest.raises(MeasureError, match="off the preset"):
        loopfig.check_start(0.6594, 0.6624, 225e-12, late=True)       # 3 mV below
    with pytest.raises(MeasureError, match="under 100 ps"):
        loopfig.check_start(0.6625, 0.6624, 60e-12, late=True)
    with pytest.raises(MeasureError, match="under 100 ps"):
        loopfig.check_start(0.6625, 0.6624, -60e-12, late=False)
    with pytest.raises(MeasureError, match="wrong sign"):
        loopfig.check_start(0.6625, 0.6624, -225e-12, late=True)
    with pytest.raises(MeasureError, match="wrong sign"):
        loopfig.check_start(0.6625, 0.6624, 225e-12, late=False)
    with pytest.raises(MeasureError):
        loopfig.check_start(float("nan"), 0.6624, 225e-12, late=True)


def test_held_steps_adds_flat_points_before_until_only():
    pts = "0 0 1e-9 0 1.1e-9 1.2 2e-9 1.2 2.1e-9 0 10e-9 0"
    out = loopfig.held_steps(pts, 0.25e-9, 2.1e-9)
    times = [float(w) for w in out.split()[::2]]
    values = [float(w) for w in out.split()[1::2]]
    # points every 0.25 ns on the two flat stretches before 2.1 ns, none on the last one
    assert times == pytest.approx([0, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9, 1.1e-9, 1.35e-9, 1.6e-9, 1.85e-9,
                                   2e-9, 2.1e-9, 10e-9])
    # the waveform is unchanged at every point
    assert values == [0, 0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 0, 0]


@pytest.mark.parametrize("pts, step", [("0 0 1e-9", 1e-10), ("0 0 1e-9 1 5e-10 0", 1e-10), ("0 0 1e-9 0", 0)])
def test_held_steps_refuses_odd_points_disordered_times_and_no_step(pts, step):
    with pytest.raises(MeasureError):
        loopfig.held_steps(pts, step, 1e-9)


def test_droop_reads_a_known_fall_and_a_rise_as_negative():
    t = np.linspace(0, 12e-6, 1201)
    falling = 0.7 - 1e3 * t                   # 1 mV a microsecond
    assert loopfig.droop(t, falling, 1e-6, 10e-6) == pytest.approx(10e-3, rel=1e-6)
    assert loopfig.droop(t, 0.7 + 1e3 * t, 1e-6, 10e-6) == pytest.approx(-10e-3, rel=1e-6)
    assert loopfig.droop(t, falling, 1e-6, 5e-6) == pytest.approx(5e-3, rel=1e-6)


@pytest.mark.parametrize("t_start, hold", [(3e-6, 10e-6), (-1e-6, 5e-6), (1e-6, 0.0)])
def test_droop_refuses_a_window_outside_the_run(t_start, hold):
    t = np.linspace(0, 12e-6, 13)
    with pytest.raises(MeasureError):
        loopfig.droop(t, 0.7 - 1e3 * t, t_start, hold)


def test_droop_refuses_garbled_waveforms():
    t = np.linspace(0, 12e-6, 13)
    with pytest.raises(MeasureError):
        loopfig.droop(t, np.full(12, 0.7), 1e-6, 10e-6)
    with pytest.raises(MeasureError):
        loopfig.droop(t[::-1], np.full(13, 0.7), 1e-6, 10e-6)
    with pytest.raises(MeasureError):
        loopfig.droop(t, np.where(t > 5e-6, np.nan, 0.7), 1e-6, 10e-6)
