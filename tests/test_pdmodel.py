"""Tests of the phase-domain model: known answers, both orders, bad inputs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import pdmodel as pd  # noqa: E402

TP = 2.5e-9       # 400 MHz
KDL = 2e-9        # s/V, linear line: T(V) = Tp + KDL (0.6 - V) + offset
B = 0.0085
A = 38.0
S = A / KDL       # V/s
VDD = 1.2
R = 1 - B * (A + 1)  # 0.6685


def near(x, rel):
    """Relative tolerance only (pytest.approx's default abs=1e-12 would pass any ps value)."""
    return pytest.approx(x, rel=rel, abs=0)


def linear_line(offset=0.0, k=KDL, v0=0.6, lo=0.0, hi=VDD):
    v = np.linspace(lo, hi, 13)
    return pd.fit_line(v, TP + offset + k * (v0 - v))


def params(offset=0.0, **kw):
    base = dict(tp=TP, B=B, S=S, v_star=0.6, vdd=VDD, line=linear_line(offset))
    base.update(kw)
    return pd.LoopParams(**base)


# ---- root and region ----------------------------------------------------------------------

@pytest.mark.parametrize("r, want", [
    (0.999, 1), (1.0, 4), (1.001, 4),      # boundary 1
    (0.001, 1), (0.0, 1), (-0.001, 2),     # boundary 0
    (-0.999, 2), (-1.0, 3), (-1.001, 3),   # boundary -1
    (0.665, 1), (-0.5, 2), (-3.0, 3), (2.0, 4),
])
def test_region_both_sides_of_each_boundary(r, want):
    assert pd.region(r) == want
    assert pd.REGION_NAMES[pd.region(r)] == pd.REGION_NAMES[want]


def test_root_from_gain():
    assert pd.root(38.0, 0.0085) == pytest.approx(0.6685, abs=1e-12)
    assert pd.region(pd.root(38.0, 0.0085)) == 1
    assert pd.region(pd.root(150.0, 0.0085)) == 2        # r = -0.2835
    assert pd.region(pd.root(300.0, 0.0085)) == 3        # r = -1.5585
    assert pd.region(pd.root(-38.0, 0.0085)) == 4        # r = 1.3145
    assert pd.region(0.3 + 0.4j) == 2 and pd.region(0.9 + 0.9j) == 3


def test_gain_and_wrong_sign_line():
    p = params()
    assert pd.gain_A(p, 0.6) == near(A, 1e-9)
    v = np.linspace(0, VDD, 13)
    q = params(line=pd.fit_line(v, TP + KDL * (v - 0.6)))  # line slows as VCTRL rises
    assert pd.gain_A(q, 0.6) == near(-A, 1e-9)
    assert pd.region(pd.root(pd.gain_A(q, 0.6), B)) == 4
    e = np.abs(pd.simulate(q, 0.601, 20).e)
    assert e[19] > 10 * e[1]


# ---- static error and the linear loop -------------------------------------------------------

def test_static_error_hand_computed():
    p = params(offset=0.1e-9)  # T(V*) - Tp = 100 ps, A = 38: 100 ps / 39 = 2.5641 ps
    assert pd.static_error(p) == near(2.5641026e-12, 1e-6)
    run = pd.simulate(p, 0.6, 200)
    assert run.e[-1] == near(pd.static_error(p), 1e-9)
    assert pd.lock_point(p) == pytest.approx(0.6 + S * pd.static_error(p), abs=1e-12)


def test_small_error_decays_by_r_per_update():
    p = params(offset=10e-12)            # |S e| < 0.6 V: the amp stays off its rails
    run = pd.simulate(p, 0.6 + 1e-3, 30)
    d = run.e - pd.static_error(p)
    assert np.all(np.abs(S * run.e) < 0.6)
    assert np.allclose(d[1:] / d[:-1], R, rtol=0, atol=1e-6)
    assert run.e[0] == near(10e-12 - KDL * 1e-3, 1e-9)   # 10 ps - 2 ps


def test_saturation_slews_by_B_times_headroom():
    p = params()
    up = pd.simulate(p, 0.1, 10)            # line 1 ns slow: held level at VDD
    v_prev = np.r_[0.1, up.v[:-1]]
    assert np.all(up.e > 0.5e-9)
    assert np.allclose(up.v - v_prev, B * (VDD - v_prev), rtol=1e-12, atol=0)
    down = pd.simulate(p, 1.1, 10)          # line 1 ns fast: held level at 0
    v_prev = np.r_[1.1, down.v[:-1]]
    assert np.allclose(down.v - v_prev, -B * v_prev, rtol=1e-12, atol=0)


def test_kick_response_and_half_gain_differs():
    k, dv = 5, 0.01
    run = pd.simulate(params(), 0.6, 20, kick=(k, dv))
    m = np.arange(15)
    want = -KDL * dv * R ** m                 # edge k first sees the kick
    assert np.allclose(run.e[:k], 0, atol=1e-20)
    assert np.allclose(run.e[k:], want, rtol=1e-9, atol=1e-22)
    half = pd.simulate(params(S=S / 2), 0.6, 20, kick=(k, dv))
    gap = np.max(np.abs(half.e[k:] - want)) / abs(want[0])
    assert gap > 0.2


def test_phase_step_is_a_one_cycle_pulse():
    k, d = 4, 10e-12
    run = pd.simulate(params(), 0.6, 40, phase_step=(k, d))
    assert run.e[k] == near(-d, 1e-9)
    m = np.arange(1, 36)
    assert np.allclose(run.e[k + 1:], B * A * d * R ** (m - 1), rtol=1e-9, atol=1e-24)
    assert run.e[k + 1] > 0                  # ref late: line looks fast, slows, then slow
    assert abs(run.e[-1]) < 1e-3 * d          # no lasting error


def test_roots_general():
    z = pd.roots_general(A, B, 0.0)
    assert z[0] == pytest.approx(R, abs=1e-12) and z[1] == pytest.approx(0, abs=1e-12)
    f = 0.3
    z = pd.roots_general(A, B, f)
    c1, c0 = 1 - B - B * A * (1 - f), B * A * f
    assert np.allclose(z ** 2 - c1 * z + c0, 0, atol=1e-12)
    run = pd.simulate(params(f_old=f), 0.601, 25)
    assert run.e[-1] / run.e[-2] == pytest.approx(z[0].real, abs=1e-6)


def test_split_passes_split_gain():
    s = 8e-12
    run = pd.simulate(params(split_s=s), 0.6, 200)
    assert run.phase[0] == pd.PHASE_A and run.phase[1] == pd.PHASE_B
    alt = (run.e[-2] - run.e[-1]) / 2        # e[-2] is phase A
    assert alt == near(s / 2 * pd.split_gain(A, B), 1e-9)
    assert pd.split_gain(A, B) == near(1 + B * A / (1 + R), 1e-12)


@pytest.mark.parametrize("r", [0.64, 0.2, -0.5])
def test_alternating_offset_settles_at_twice_delta_over_one_plus_r(r):
    """Edge offsets of +-delta/2 on phases A and B settle at +-delta/(1+r) to first order in B,
    a split of 2 delta/(1+r): 1.22 delta at r = 0.64, 1.67 delta at 0.2, 4 delta at -0.5."""
    delta = 1e-12                  # small enough that the held level stays off its rails at r = -0.5
    gain = (1 - r) / B - 1
    run = pd.simulate(params(S=gain / KDL, split_s=delta), 0.6, 400)
    e_a, e_b = run.e[-2], run.e[-1]
    assert run.phase[-2] == pd.PHASE_A and run.phase[-1] == pd.PHASE_B
    assert e_a > 0 > e_b
    assert e_a - e_b == near(2 * delta / (1 + r), B)
    assert e_a == near(-e_b, 1e-6)


# ---- standby relock --------------------------------------------------------------------------

def test_relock():
    p = params()
    assert pd.relock(p, 0.6, 0.0) < 1e-18
    assert pd.relock(p, 0.6, 0.2) > 20e-12
    # linear: first share at wake cycle 3, so cycle 12 has seen 9 updates
    assert pd.relock(p, 0.6, 1e-3) == near(KDL * 1e-3 * R ** 9, 1e-9)
    run = pd.simulate(p, 0.5, 5, first_update=2)   # wake cycles 1, 2: no share
    assert run.e[0] == run.e[1] == run.e[2] and run.e[3] < run.e[2]
    q = params(split_s=6e-12)
    assert pd.relock(q, 0.6, 0.0) == pd.relock(params(split_s=-6e-12), 0.6, 0.0) > 0


# ---- band choice -----------------------------------------------------------------------------

def band_curves():
    c = {b: linear_line(offset=(2.0 + 0.8 * b) * 1e-9 - TP) for b in range(4)}
    c[5] = linear_line(offset=3.12e-9 - TP, k=0.01e-9)  # nearest at V*, never reaches 3.1 ns
    return c


def test_lock_band_picks_nearest_reaching_band_in_both_orders():
    c = band_curves()
    for curves in (c, dict(reversed(list(c.items())))):
        band, v_lock, pos = pd.lock_band(curves, 3.1e-9, 0.3, 0.9, 0.6)
        assert band == 1
        assert v_lock == pytest.approx(0.45, abs=1e-9)
        assert pos == pytest.approx(-0.5, abs=1e-8)
    band, _, _ = pd.lock_band([c[b] for b in range(4)], 3.5e-9, 0.3, 0.9, 0.6)
    assert band == 2


def test_lock_band_none_reaches():
    with pytest.raises(ValueError, match="no band"):
        pd.lock_band(band_curves(), 10e-9, 0.3, 0.9, 0.6)


# ---- line fit ------------------------------------------------------------------------------

def test_fit_line_quadratic_k_dl():
    v = np.linspace(0, 1.2, 25)
    t = 3e-9 - 2e-9 * v + 0.5e-9 * v ** 2          # dT/dV = -2 + V (ns/V): K_DL(0.6) = 1.4 ns/V
    assert float(pd.fit_line(v, t).k_dl(0.6)) == near(1.4e-9, 1e-9)
    assert float(pd.fit_line(v[::-1], t[::-1], kind="pchip").k_dl(0.6)) == near(1.4e-9, 1e-2)


# ---- random jitter estimate ----------------------------------------------------------------

def test_rj_estimate_hand_computed():
    # kT/CR = 1.380649e-23 * 378.15 / 20e-15 = 2.6105e-7 V^2; r = 0.6685, 1 - r^2 = 0.55311
    # sigma_V^2 = 0.0085^2 * 2.6105e-7 / 0.55311 = 3.4099e-11 V^2: sigma_V = 5.8395 uV
    # sampler = 2 ns/V * 5.8395 uV = 11.679 fs; line = sqrt(16) * 0.3 ps = 1.2 ps
    rj = pd.rj_estimate(0.3e-12, 16, 20e-15, 378.15, B, A, KDL)
    assert rj["sigma_v"] == near(5.8395e-6, 1e-4)
    assert rj["sampler_s"] == near(11.679e-15, 1e-4)
    assert rj["line_s"] == near(1.2e-12, 1e-12)
    assert rj["total_s"] == near(math.hypot(1.2e-12, 11.679e-15), 1e-4)
    assert rj["kind"] == "estimate"
    with pytest.raises(ValueError):
        pd.rj_estimate(0.3e-12, 16, 20e-15, 378.15, B, 300.0, KDL)  # r = -1.56: no steady state


# ---- bad inputs ----------------------------------------------------------------------------

def test_bad_inputs_raise():
    v = np.linspace(0, 1.2, 7)
    with pytest.raises(ValueError, match="not monotonic"):
        pd.fit_line(v, 3e-9 - 1e-9 * (v - 0.6) ** 2)
    with pytest.raises(ValueError, match="finite"):
        pd.fit_line(v, np.r_[3e-9, np.nan, 2e-9, 1.9e-9, 1.8e-9, 1.7e-9, 1.6e-9])
    with pytest.raises(ValueError):
        pd.fit_line(v, 3e-9 - 1e-9 * v, kind="spline")
    with pytest.raises(ValueError):
        params(B=1.5)
    with pytest.raises(ValueError, match="finite"):
        params(S=float("nan"))
    with pytest.raises(ValueError, match="finite"):
        pd.simulate(params(), float("nan"), 5)
    with pytest.raises(ValueError, match="outside"):
        pd.simulate(params(line=linear_line(lo=0.3, hi=0.9)), 0.1, 5)


# ---- the four regions in the model's own simulation ----------------------------------------

@pytest.mark.parametrize("a_gain, b_share, want_r, want_region", [
    (2.0, 0.1, 0.7, 1),        # no ringing: same sign, shrinking
    (14.0, 0.1, -0.5, 2),      # decaying ringing: alternating, shrinking
    (24.0, 0.1, -1.5, 3),      # growing ringing: alternating, growing
    (-5.0, 0.1, 1.4, 4),       # wrong sign (the line's delay rises with VCTRL): same sign, growing
])
def test_simulation_shows_each_region(a_gain, b_share, want_r, want_region):
    k = KDL if a_gain > 0 else -KDL
    p = pd.LoopParams(tp=TP, B=b_share, S=abs(a_gain) / KDL, v_star=0.6, vdd=VDD,
                      line=linear_line(k=k))
    assert pd.gain_A(p, 0.6) == near(a_gain, 1e-9)
    r = pd.root(pd.gain_A(p, 0.6), b_share)
    assert r == pytest.approx(want_r, abs=1e-9)
    assert pd.region(r) == want_region
    run = pd.simulate(p, 0.6 + 1e-4, 8)
    assert np.all(np.abs(p.S * run.e) < 0.5)          # off the amplifier's rails
    ratio = run.e[1:] / run.e[:-1]
    assert np.allclose(ratio, want_r, rtol=0, atol=1e-6)
    grows = abs(run.e[-1]) > abs(run.e[0])
    rings = np.all(np.sign(run.e[1:]) != np.sign(run.e[:-1]))
    assert (grows, rings) == {1: (False, False), 2: (False, True), 3: (True, True), 4: (True, False)}[want_region]


def test_full_root_from_simulation_with_share_delay():
    f = 0.4
    p = params(f_old=f)
    z = pd.roots_general(A, B, f)[0]
    assert z != pytest.approx(R, abs=1e-3)             # the share delay moves the root
    run = pd.simulate(p, 0.6 + 1e-3, 20)
    assert run.e[-1] / run.e[-2] == pytest.approx(float(np.real(z)), abs=1e-6)
    assert pd.region(z) == 1


def test_first_phase_sets_the_split_sign():
    s = 8e-12
    a = pd.simulate(params(split_s=s), 0.6, 6)
    b = pd.simulate(params(split_s=s), 0.6, 6, first_phase=pd.PHASE_B)
    assert list(a.phase[:2]) == [pd.PHASE_A, pd.PHASE_B]
    assert list(b.phase[:2]) == [pd.PHASE_B, pd.PHASE_A]
    assert a.e[0] == near(s / 2, 1e-9) and b.e[0] == near(-s / 2, 1e-9)
    with pytest.raises(ValueError):
        pd.simulate(params(), 0.6, 6, first_phase=2)


# ---- relock after a frequency change -------------------------------------------------------

def test_cycles_within():
    assert pd.cycles_within([5, 3, 1, 0.5, 0.2], 1.0) == 3
    assert pd.cycles_within([0.1, 0.2], 1.0) == 0
    assert pd.cycles_within([0.1, 2.0], 1.0) is None


def test_recal_relock_counts_search_and_track():
    p = params()
    v0 = 0.6 + 0.01                          # preset 10 mV off the lock point: e0 = -20 ps
    out = pd.recal_relock(p, v0, probes=9, probe_cycles=64, tol=2e-12)
    assert out["search_cycles"] == 9 * 64
    # |e| = 20 ps r^n falls under 2 ps once r^n < 0.1
    want = math.ceil(math.log(0.1) / math.log(R))
    assert abs(out["track_cycles"] - want) <= 1
    assert out["cycles"] == out["search_cycles"] + out["track_cycles"]
    assert out["final_s"] < 1e-15
    far = pd.recal_relock(p, 0.6 + 0.04, probes=9, probe_cycles=64, tol=2e-12)
    assert far["track_cycles"] > out["track_cycles"]
    with pytest.raises(ValueError):
        pd.recal_relock(p, v0, probes=0, probe_cycles=64)
    with pytest.raises(ValueError):
        pd.recal_relock(params(S=S / 1000), 0.7, probes=9, probe_cycles=64)  # r = 0.991: too slow
    ring = pd.recal_relock(params(S=S * 60), v0, probes=9, probe_cycles=64)  # r < -1: rails in turn
    assert ring["final_s"] > 4e-12                                          # not read as settled to 0


# ---- held table and TAP0's pre-stages ------------------------------------------------------

def test_held_table_sets_the_level_and_its_rails():
    table = ([-50e-12, 0.0, 50e-12], [-0.2, 0.0, 0.3])          # steeper above zero than below
    p = params(held=table)
    assert pd.held_level(p, 25e-12) == pytest.approx(0.6 + 0.15, abs=1e-12)
    assert pd.held_level(p, -25e-12) == pytest.approx(0.6 - 0.1, abs=1e-12)
    assert pd.held_level(p, 400e-12) == pytest.approx(0.9, abs=1e-12)     # flat past the table
    assert pd.held_level(p, -400e-12) == pytest.approx(0.4, abs=1e-12)
    up = pd.simulate(p, 0.1, 3)                   # line far too slow: the table's top end
    assert up.v[0] == pytest.approx((1 - B) * 0.1 + B * 0.9, rel=1e-12)
    with pytest.raises(ValueError):
        params(held=([0.0, -1e-12], [0.0, 0.1]))                       # error not rising
    with pytest.raises(ValueError):
        params(held=([0.0, 1e-12], [0.1, 0.0]))                        # level falling


def test_pre_stages_add_the_move_of_tap0():
    k, dv, pre = 5, 0.01, 0.25
    base = pd.simulate(params(), 0.6, 12, kick=(k, dv))
    run = pd.simulate(params(pre=pre), 0.6, 12, kick=(k, dv))
    # TAP0 edge k sees the kick in its pre-stages: cycle k - 1 ends early by pre K dv
    assert run.e[k - 1] == pytest.approx(pre * KDL * dv, rel=1e-9)
    assert base.e[k - 1] == pytest.approx(0.0, abs=1e-20)
    # the share of cycle k - 1 moved VCTRL by B A e[k-1] / K_DL; TAP0 edge k + 1 already sees
    # that move in its pre-stages, edge k only in its line
    assert run.e[k] == pytest.approx(base.e[k] - (1 - pre) * B * A * run.e[k - 1], rel=1e-9)
    z = pd.roots_general(A, B, pre)[0]
    late = pd.simulate(params(pre=pre), 0.6 + 1e-3, 20)
    assert late.e[-1] / late.e[-2] == pytest.approx(float(np.real(z)), abs=1e-6)
    with pytest.raises(ValueError):
        params(pre=0.6, f_old=0.5)
