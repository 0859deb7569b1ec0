"""Tests of model/measure.py on signals with known answers (synthetic edge trains, sines,
currents), tight enough to catch a factor of 2, a swapped edge or a swapped sign; worst
values placed first and last; missing and garbled inputs, which must raise."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import (MeasureError, agree_pct, crossings, edge_errors,  # noqa: E402
                           lock_figures, mean_current, mean_power_mw, read_wrdata, settling)

TP = 2.5e-9
PS = 1e-12
R = 0.665


def square(edges, t, tr=50 * PS, vdd=1.2):
    """A trapezoid wave from 0 V with edges (alternately rising, falling) at the given
    mid-swing times, sampled at t."""
    pts_t, pts_v, lvl = [t[0]], [0.0], 0.0
    for te in edges:
        pts_t += [te - tr / 2, te + tr / 2]
        pts_v += [lvl, vdd - lvl]
        lvl = vdd - lvl
    return np.interp(t, pts_t + [t[-1]], pts_v + [lvl])


def train(e_list, t_first=1e-9):
    """TAP0 edges Tp apart from rising, and TAP8 edge n at TAP0 edge n+1 + e[n]."""
    t0 = t_first + TP * np.arange(len(e_list) + 1)
    d = np.resize([1, -1], t0.size)
    return t0, d, t0[1:] + np.asarray(e_list), d[:-1]


def phases(n):
    return np.resize(["A", "B"], n)


def raises(f, *args, **kw):
    with pytest.raises(MeasureError):
        f(*args, **kw)


# ---- edge errors and lock ------------------------------------------------------------------

def test_square_waves_give_plus_7ps():
    t = np.arange(0, 40e-9, 1 * PS)
    tap0_edges = 1e-9 + TP * np.arange(14)
    tap0 = square(tap0_edges, t)
    tap8 = square(tap0_edges + TP + 7 * PS, t)
    t0, d0 = crossings(t, tap0, 0.6, "both")
    t8, d8 = crossings(t, tap8, 0.6, "both")
    assert len(t0) == 14 and len(t8) == 14 and list(d0[:3]) == [1, -1, 1]
    r = edge_errors(t0, d0, t8, d8, TP)
    assert not r.slip and len(r.e) == 13
    assert np.allclose(r.e, 7 * PS, rtol=0, atol=1e-16)
    assert list(r.phase[:3]) == ["A", "B", "A"]


def test_alternation_is_locked_with_split():
    r = edge_errors(*train([3 * PS, -3 * PS] * 20), TP)
    assert not r.slip and r.phase[0] == "A" and r.e[0] == pytest.approx(3 * PS, rel=1e-6, abs=0)
    f = lock_figures(r.e, r.phase, slip=r.slip)
    assert f["locked"] == 1 and f["settle_cycle"] == 2
    assert f["dj_pp_ps"] == pytest.approx(6) and f["split_ps"] == pytest.approx(6)
    assert f["tap8_err_ps"] == pytest.approx(3)


def test_settling_sequence():
    e = 150 * PS * R ** np.arange(40)
    # |e[n] - e[n-2]| = 150 ps (1 - r^2) r^(n-2) < 2 ps first at n = 12 (11 gives 2.13 ps)
    f = lock_figures(e, phases(40), slip=False)
    assert f["settle_cycle"] == 12 and f["locked"] == 1
    assert lock_figures(e[:28], phases(28))["locked"] == 1    # window 12..27
    assert lock_figures(e[:27], phases(27))["locked"] == 0    # window 11..26
    # settling to 1 ps per phase around +-3 ps: 150 r^m < 1 ps first at m = 13
    split = np.where(phases(40) == "A", 3 * PS, -3 * PS)
    assert settling(e + split, phases(40), 1 * PS) == 13
    assert settling(np.full(40, 5 * PS), phases(40), 1 * PS) == 0
    e = np.zeros(12)
    e[3] = 3 * PS                                  # 5th-last B: outside e_final's last 4
    assert settling(e, phases(12), 0.5 * PS) == 4


def test_out_of_bound_is_not_locked():
    f = lock_figures(np.full(30, 60 * PS), phases(30))
    assert f["locked"] == 0 and f["settle_cycle"] == 2 and f["tap8_err_ps"] == pytest.approx(60)


@pytest.mark.parametrize("where", [14, 29])       # first and last cycle of the window
def test_worst_error_first_or_last(where):
    e = np.full(30, 1 * PS)
    e[where] = -9 * PS
    f = lock_figures(e, phases(30))
    assert f["tap8_err_ps"] == pytest.approx(9) and f["dj_pp_ps"] == pytest.approx(10)
    assert f["locked"] == 0
    e[13] = -20 * PS                               # outside the window: not counted
    assert lock_figures(e, phases(30))["tap8_err_ps"] == pytest.approx(9)


def test_missing_edges_are_a_slip():
    t0, d0, t8, d8 = train([2 * PS] * 40)
    r = edge_errors(t0, d0, t8[1:], d8[1:], TP)      # TAP8's first edge missing
    assert r.slip and any("mismatch" in s for s in r.reasons)
    assert lock_figures(r.e, r.phase, slip=r.slip)["locked"] == 0
    r = edge_errors(t0, d0, np.delete(t8, [10, 11]), np.delete(d8, [10, 11]), TP)  # a pulse
    assert r.slip and any("Tp/2" in s for s in r.reasons)
    r = edge_errors(t0, d0, t8[:-1], d8[:-1], TP)    # the last edge never arrives
    assert r.reasons == ("TAP8 has 39 edges, TAP0 41: an edge is missing",)
    assert not edge_errors(t0, d0, t8, d8, TP).slip
    r = edge_errors(*train([-2.6e-9] * 6), TP)     # each TAP8 edge 100 ps before its TAP0 edge
    assert r.slip and r.reasons == ("TAP8 edge 0 not after its TAP0 edge",)


def test_jump_of_tp_is_a_slip():
    e = np.full(40, 2 * PS)
    e[:5] -= TP                    # a whole period short, then a slip to +2 ps, all before
    r = edge_errors(*train(e), TP)  # the window: only the slip flag can unlock
    assert r.slip and any("Tp/2" in s for s in r.reasons)
    assert lock_figures(r.e, r.phase, slip=False)["locked"] == 1
    assert lock_figures(r.e, r.phase, slip=r.slip)["locked"] == 0


def test_edge_train_garbled_raises():
    t0, d0, t8, d8 = train([2 * PS] * 20)
    for args in [(t0[::-1], d0, t8, d8), (t0, d0 * 2, t8, d8), (t0, np.ones_like(d0), t8, d8),
                 (np.where(np.arange(t0.size) == 3, np.nan, t0), d0, t8, d8),
                 (t0, d0, t8[:0], d8[:0]), (t0, d0[:-1], t8, d8)]:
        raises(edge_errors, *args, TP)
    raises(edge_errors, t0, d0, t8, d8, 0.0)
    raises(lock_figures, np.zeros(17), phases(17))     # fewer than n_last + 2
    raises(lock_figures, [0.0] * 19 + [np.nan], phases(20))
    raises(lock_figures, np.zeros(20), np.resize(["A", "A", "B"], 20))


# ---- crossings -----------------------------------------------------------------------------

def test_crossings_of_a_sine():
    T = 1e-9
    t = np.linspace(0, 3 * T, 3001)
    v = np.sin(2 * np.pi * t / T)
    tr = crossings(t, v, 0.5, "rise")
    tf = crossings(t, v, 0.5, "fall")
    assert np.allclose(tr, (np.arange(3) + 1 / 12) * T, atol=1e-5 * T, rtol=0)
    assert np.allclose(tf, (np.arange(3) + 5 / 12) * T, atol=1e-5 * T, rtol=0)
    tb, db = crossings(t, v, 0.5, "both")
    assert list(db) == [1, -1] * 3 and np.allclose(tb, np.sort(np.r_[tr, tf]))


def test_crossings_hysteresis():
    t = np.linspace(0, 1e-9, 1001)
    v = t / 1e-9 + 0.02 * (-1) ** np.arange(t.size)     # 1 V/ns ramp, +-20 mV dither
    assert len(crossings(t, v, 0.5, "both")[0]) > 3
    tb, db = crossings(t, v, 0.5, "both", hyst=0.05)
    assert list(db) == [1] and abs(tb[0] - 0.5e-9) < 25 * PS
    raises(crossings, t, v, 0.5, "up")
    raises(crossings, t[::-1], v, 0.5, "rise")
    raises(crossings, t, v, 0.5, "rise", hyst=-0.1)


# ---- power ---------------------------------------------------------------------------------

def test_power_constant_and_pulses():
    t = np.linspace(0, 10e-9, 101)
    assert mean_power_mw(t, np.full(t.size, 1e-3), 1.2, 1e-9, 9e-9) == pytest.approx(1.2)
    # 4 mA pulses, 50 ps edges, area 4 mA * 625 ps per 2.5 ns: mean 1 mA, 1.2 mW at 1.2 V
    pt, pi = [0.0], [0.0]
    for k in range(4):
        a = k * TP + 0.2e-9
        pt += [a, a + 50 * PS, a + 625 * PS, a + 675 * PS]
        pi += [0, 4e-3, 4e-3, 0]
    pt.append(10e-9)
    pi.append(0.0)
    ts = np.arange(0, 10e-9 + PS / 2, 5 * PS)
    i = np.interp(ts, pt, pi)
    assert mean_power_mw(ts, i, 1.2, 0, 10e-9) == pytest.approx(1.2, rel=1e-9)
    assert mean_power_mw(ts, i, 1.2, 0.1e-9, 2.6e-9) == pytest.approx(1.2, rel=1e-9)
    assert mean_power_mw(ts, i, 1.2, 0.3e-9, 0.7e-9) == pytest.approx(4.8, rel=1e-9)
    for t0, t1 in [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (1e-9, 11e-9)]:
        raises(mean_power_mw, ts, i, 1.2, t0, t1)


def test_power_counts_returned_charge():
    # 2 mA drawn for half of each period and 1 mA returned for the other half: 0.5 mA net, 0.6 mW
    t = np.arange(0, 10e-9 + PS / 2, PS)
    i = np.where((t % TP) < TP / 2, 2e-3, -1e-3)
    assert mean_power_mw(t, i, 1.2, 0, 10e-9) == pytest.approx(0.6, rel=2e-3)
    # a supply's own current (negative where it delivers) is refused
    raises(mean_power_mw, t, -np.full(t.size, 1e-3), 1.2, 0, 10e-9)
    # the signed mean keeps its sign in both orders
    assert mean_current(t, i, 0, 10e-9) == pytest.approx(0.5e-3, rel=2e-3)
    assert mean_current(t, -i, 0, 10e-9) == pytest.approx(-0.5e-3, rel=2e-3)
    raises(mean_current, t, i, 5e-9, 5e-9)


# ---- model agreement -----------------------------------------------------------------------

def step_response(amp, n=44, off=(3 * PS, -3 * PS), first=156 * PS):
    e = amp * R ** np.arange(n) + np.where(phases(n) == "A", *off)
    e[0] = first                                   # the cycle holding the step
    return e


def test_agree_half_model_is_50pct():
    et = step_response(100 * PS)
    em = step_response(50 * PS, off=(1 * PS, 2 * PS), first=-40 * PS)
    assert agree_pct(et, em, phases(44), skip=1) == pytest.approx(50, abs=1e-3)
    assert agree_pct(et, et, phases(44), skip=1) == 0.0
    assert agree_pct(et, em, phases(44), skip=1, e_final_tran={"A": 3 * PS, "B": -3 * PS},
                     e_final_model={"A": 1 * PS, "B": 2 * PS}) == pytest.approx(50, abs=1e-9)


@pytest.mark.parametrize("where", [1, 20])         # first and last kept cycle (skip=1, n=20)
def test_agree_worst_first_or_last(where):
    et = step_response(100 * PS)
    em = et.copy()
    em[where] += 0.3 * 66.5 * PS                   # 30 % of ê_tran[1] = 66.5 ps
    em[where - 1 if where == 1 else 21] += 0.6 * 66.5 * PS   # outside the window
    assert agree_pct(et, em, phases(44), skip=1) == pytest.approx(30, rel=1e-6)


def test_agree_raises():
    et = step_response(100 * PS)
    raises(agree_pct, et, et[:-1], phases(44), skip=1)
    raises(agree_pct, np.full(44, 3 * PS), et, phases(44), skip=1)   # nothing to compare
    raises(agree_pct, et[:20], et[:20], phases(20), skip=1)          # fewer than skip + n
    raises(agree_pct, et, et, phases(44), e_final_tran={"A": 0.0})


# ---- wrdata --------------------------------------------------------------------------------

def write(tmp_path, rows):
    p = tmp_path / "w.txt"
    p.write_text("".join(" " + "  ".join(r) + " \n" for r in rows))
    return p


def test_read_wrdata_pairs_and_single(tmp_path):
    rows = [[f"{k * 1e-11:.8e}", f"{0.1 * k:.8e}", f"{k * 1e-11:.8e}", f"{-1e-3 * k:.8e}"]
            for k in range(5)]
    t, v = read_wrdata(write(tmp_path, rows), ["tap0", "i_vdd"])
    assert t[4] == pytest.approx(4e-11, rel=1e-9, abs=0) and v["tap0"][3] == pytest.approx(0.3, rel=1e-9, abs=0)
    assert v["i_vdd"][2] == pytest.approx(-2e-3, rel=1e-9, abs=0)
    t, v = read_wrdata(write(tmp_path, [r[:2] + r[3:] for r in rows]), ["a", "b"],
                       singlescale=True)
    assert v["b"][4] == pytest.approx(-4e-3, rel=1e-9, abs=0) and v["a"][1] == pytest.approx(0.1)
    raises(read_wrdata, write(tmp_path, [r[:2] for r in rows]), ["a", "b"], singlescale=True)


BAD_ROWS = {                                       # what each case does to good rows
    "token": lambda r: r[:2] + [["2e-11", "0.5x", "2e-11", "0.7"]] + r[3:],
    "nan": lambda r: r[:3] + [["3e-11", "0.5", "3e-11", "nan"]] + r[4:],
    "columns": lambda r: r[:1] + [r[1][:3]] + r[2:],
    "order": lambda r: r[:2] + [["9e-11", "0.5", "9e-11", "0.7"]] + r[3:],
    "pair_time": lambda r: r[:2] + [["2e-11", "0.5", "2.5e-11", "0.7"]] + r[3:],
    "header": lambda r: [["time", "v(a)", "time", "v(b)"]] + r,
    "short": lambda r: r[:2],
    "empty": lambda r: [],
}


@pytest.mark.parametrize("bad", ["missing", *BAD_ROWS])
def test_read_wrdata_refuses(tmp_path, bad):
    rows = [[f"{k}e-11", "0.5", f"{k}e-11", "0.7"] for k in range(5)]
    p = tmp_path / "none.txt" if bad == "missing" else write(tmp_path, BAD_ROWS[bad](rows))
    raises(read_wrdata, p, ["a", "b"])
