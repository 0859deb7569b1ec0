"""Figures of the sampler and loop benches: held level against error, loop errors, kick size.

Definitions: the moltap architecture, 'Loop equations' and 'Benches and figures'; design-review
findings R3 (hold-path offset), R5 (per-phase judgement), R6 (held slope over amplifier slope).
Seconds, volts and farads inside. Every function raises MeasureError on a missing, short or
garbled input.
"""


import numpy as np
from scipy.optimize import brentq

from model.measure import MeasureError, crossings

# CRA = CRB: cap_cmim 5 um x 5 um, 1.5 fF/um2 and 40 aF/um of edge (the kit's cmim_core model)
CR_FARAD = 25 * 1.5e-15 + 20 * 40e-18


def paired_delays(src_times, src_dirs, out_times, out_dirs):
    """Delay from each source edge to its own output edge. A chain that passes every edge gives, from
    the first source edge on, one output edge for each source edge in the same order and direction, so
    edges pair by count: this holds for a chain longer than the spacing of its edges, where the first
    output edge after a source edge is an earlier one's. Fails on an output edge before the first
    source edge, on a count or a direction that differs, and on an output edge not after its source."""
    src = np.asarray(src_times, float)
    sd = np.asarray(src_dirs, int)
    out = np.asarray(out_times, float)
    od = np.asarray(out_dirs, int)
    if src.size == 0 or src.size != sd.size or out.size != od.size or np.any(np.diff(src) <= 0):
        raise MeasureError("paired_delays: need source edges in order, each with its direction")
    if np.any(out <= src[0]):
        raise MeasureError(f"paired_delays: {int(np.sum(out <= src[0]))} output edges before the first source edge")
    if out.size != src.size:
        raise MeasureError(f"paired_delays: {out.size} output edges for {src.size} source edges")
    if np.any(od != sd):
        raise MeasureError("paired_delays: an output edge goes the other way from its source edge")
    d = out - src
    if np.any(d <= 0):
        raise MeasureError("paired_delays: an output edge comes before its own source edge")
    return d


def periodic_edges(times, dirs, tp, count, tol=1e-12):
    """Extend a periodic edge train: each direction repeats every 2 Tp, so from the edges given
    (start-up left out by the caller) the train of `count` edges is laid out from each direction's
    last edge, the most settled one. Every given edge must lie within tol of its extrapolation."""
    t = np.asarray(times, float)
    d = np.asarray(dirs, int)
    if t.size < 4 or t.size != d.size or np.any(d[1:] == d[:-1]):
        raise MeasureError("periodic_edges: need four or more alternating edges")
    n = np.arange(t.size)
    base = t - n * tp
    out_t = np.empty(count)
    out_d = np.empty(count, int)
    for parity in (0, 1):
        phase = float(base[parity::2][-1])
        worst = float(np.max(np.abs(base[parity::2] - phase)))
        if worst > tol:
            raise MeasureError(f"periodic_edges: an edge lies {worst * 1e12:.2f} ps off the period")
        out_t[parity::2] = phase + np.arange(count)[parity::2] * tp
        out_d[parity::2] = d[parity]
    return out_t, out_d


def held_table(samples_a, samples_b, v_star_a, v_star_b):
    """The held level against the error over both phases: (e, level above V*), each phase taken
    about its own V*, sorted by e and made non-decreasing (a saturated amplifier reads flat)."""
    rows = []
    for s, v in ((samples_a, v_star_a), (samples_b, v_star_b)):
        s = np.asarray(s, float)
        if s.ndim != 2 or s.shape[1] != 2 or s.shape[0] < 2 or not np.all(np.isfinite(s)):
            raise MeasureError("held_table: each phase needs two or more (e, level) samples")
        rows.append(s - [0.0, v])
    m = np.concatenate(rows)
    m = m[np.argsort(m[:, 0], kind="stable")]
    e, dv = m[:, 0], np.maximum.accumulate(m[:, 1])
    keep = np.concatenate(([True], np.diff(e) > 0))
    return e[keep], dv[keep]


def solve_curve(curve, tp, lo, hi):
    """The VCTRL at which the line's delay equals Tp, inside [lo, hi]."""
    g = lambda v: float(curve(v)) - tp
    if g(lo) * g(hi) > 0:
        raise MeasureError(f"the line does not reach Tp = {tp:.4g} s between {lo} and {hi} V")
    return brentq(g, lo, hi, xtol=1e-9)


def _at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s outside the waveform")
    return float(np.interp(when, t, v))


def sampler_figures(t, w, tp, vdd, fit_ps=25.0, share=False):
    """Held level against the error, per phase, from the sampler bench's waveforms.

    e_j = t(TAP8 edge j) - t(nearest TAP0 edge) (the reference edge that launches the next edge);
    a rising TAP8 edge is phase A (held on VA at TRK_A's fall), a falling one phase B (VB, TRK_B).
    The held level is read 0.25 ns after the hold, or with share (SHARE_EN on in the bench) 20 ps
    before the share opens (SHR_A or SHR_B at 0.1 VDD) when that comes sooner.
    Per phase a straight line through the samples with |e| <= fit_ps gives V* (its level at e = 0)
    and the held slope (V/s). The amplifier slope is the ramp's own dV/dt between VDD - 0.1 V and
    VDD - 0.35 V on the samples with e <= -fit_ps. The hold-path offset is the time from the data
    amplifier's ramp start (VDD - 30 mV) to the hold (TRK at VDD/2) on the sample nearest e = 0;
    and the time from the TAP0 edge to that hold is returned as hold_from_tap0.
    The held table (table_e, table_dv, from held_table) holds every sample of both phases. With
    share, share_from_tap0 is the median time from the TAP0 edge to the instant at which the held
    node, once its share has opened, has moved half way to its level 0.45 Tp later (samples whose
    held level moves less than 20 mV give no instant).
    """
    t = np.asarray(t, float)
    t0 = crossings(t, w["tap0"], vdd / 2, "both")[0]
    t8, d8 = crossings(t, w["tap8"], vdd / 2, "both")
    if t0.size < 4 or t8.size < 4:
        raise MeasureError("sampler: too few edges")
    rows = {"A": [], "B": []}
    shares = []
    for tj, dj in zip(t8, d8):
        k = int(np.argmin(np.abs(t0 - tj)))
        e = tj - t0[k]
        if abs(e) > tp / 4:
            continue
        ph = "A" if dj > 0 else "B"
        amp, trk, shr = ("va", "trka", "shra") if ph == "A" else ("vb", "trkb", "shrb")
        fall = crossings(t, w[trk], vdd / 2, "fall")
        hold = fall[(fall > t0[k] - tp / 4) & (fall < t0[k] + tp / 2)]
        if hold.size != 1:
            raise MeasureError(f"sampler: {hold.size} hold edges near the TAP0 edge at {t0[k]:.4g} s")
        when = hold[0] + 0.25e-9
        if share:
            opens = crossings(t, w[shr], 0.1 * vdd, "rise")
            opens = opens[(opens > hold[0]) & (opens < hold[0] + tp)]
            if opens.size:
                when = min(when, opens[0] - 20e-12)
                held = _at(t, w[amp], when)
                end_t = opens[0] + 0.45 * tp
                if end_t <= t[-1]:
                    end = float(np.interp(end_t, t, w[amp]))
                    seg = (t > opens[0]) & (t < end_t)
                    if abs(end - held) > 0.02:
                        mid = crossings(t[seg], w[amp][seg], 0.5 * (held + end), "both")[0]
                        if mid.size:
                            shares.append(mid[0] - t0[k])
        if when <= hold[0]:
            raise MeasureError(f"sampler: the share opens before the hold settles near {t0[k]:.4g} s")
        rows[ph].append((e, _at(t, w[amp], when), hold[0], t0[k], tj))
    out = {}
    slopes = []
    for ph, r in rows.items():
        r = np.array(r)
        if r.size == 0:
            raise MeasureError(f"sampler: no samples of phase {ph}")
        sel = np.abs(r[:, 0]) <= fit_ps * 1e-12
        if sel.sum() < 3:
            raise MeasureError(f"sampler: phase {ph} has {int(sel.sum())} samples within {fit_ps} ps")
        slope, icpt = np.polyfit(r[sel, 0], r[sel, 1], 1)
        if slope <= 0:
            raise MeasureError(f"sampler: phase {ph} held level falls with the error (slope {slope:.3g} V/s)")
        out[f"v_star_{ph.lower()}"] = float(icpt)
        slopes.append(slope)
        out[f"samples_{ph.lower()}"] = r[:, :2].copy()
    out["held_slope"] = float(np.mean(slopes))
    out["table_e"], out["table_dv"] = held_table(out["samples_a"], out["samples_b"],
                                                 out["v_star_a"], out["v_star_b"])
    if share:
        if not shares:
            raise MeasureError("sampler: no share opened after a hold (SHARE_EN on)")
        out["share_from_tap0"] = float(np.median(shares))
    ra = np.array(rows["A"])
    ramps = []
    for e, _, hold, tk, tj in ra[ra[:, 0] <= -fit_ps * 1e-12]:
        seg = (t > tj) & (t < hold + 0.1e-9)
        hi = crossings(t[seg], w["va"][seg], vdd - 0.1, "fall")
        lo = crossings(t[seg], w["va"][seg], vdd - 0.35, "fall")
        if hi.size and lo.size and lo[0] > hi[0]:
            ramps.append(0.25 / (lo[0] - hi[0]))
    if not ramps:
        raise MeasureError("sampler: no ramp reached VDD - 0.35 V before its hold")
    out["amp_slope"] = float(np.median(ramps))
    e, _, hold, tk, tj = ra[int(np.argmin(np.abs(ra[:, 0])))]
    seg = (t > tj) & (t < hold + 0.1e-9)
    start = crossings(t[seg], w["va"][seg], vdd - 0.03, "fall")
    if start.size == 0:
        raise MeasureError("sampler: the ramp nearest zero error never started")
    out["hold_offset"] = float(hold - start[0])
    out["hold_from_tap0"] = float(hold - tk)
    return out


def clock_pwl(rises, tp, vdd, step_after=None, step=0.0, edge=60e-12):
    """PWL text of a clock with 60 ps edges, high for Tp/2 from each rising edge; rising edges from
    index step_after on are late by `step` (a reference phase step)."""
    pts = [(0.0, 0.0)]
    for k, r in enumerate(rises):
        r = r + (step if step_after is not None and k >= step_after else 0.0)
        f = r + tp / 2
        if r <= pts[-1][0]:
            raise MeasureError("clock_pwl: edges out of order")
        pts += [(r, 0.0), (r + edge, vdd), (f, vdd), (f + edge, 0.0)]
    return " ".join(f"{a:.6e} {b:.4f}" for a, b in pts)


def held_steps(points, step, until):
    """PWL text 'time value ...' with a point added every `step` on the flat stretches before `until`.
    Each point is a breakpoint of the source, so the simulator's step stays near `step` while the
    clock runs and may grow once the points end. The waveform is unchanged."""
    words = points.split()
    if not words or len(words) % 2:
        raise MeasureError(f"held_steps: PWL points must come in pairs, found {len(words)} numbers")
    pts = [(float(a), float(b)) for a, b in zip(words[::2], words[1::2])]
    if step <= 0 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise MeasureError("held_steps: step not positive or PWL times not increasing")
    out = [pts[0]]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 == v1:
            k = 1
            while t0 + k * step < min(t1, until) - step / 2:
                out.append((t0 + k * step, v0))
                k += 1
        out.append((t1, v1))
    return " ".join(f"{a:.6e} {b:.4f}" for a, b in out)


def droop(t, v, t_start, hold):
    """How far v falls from t_start to t_start + hold (V, positive for a fall); the waveform must
    cover the whole window."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or v.size != t.size or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("droop: times and values must be finite, of one length and rising in time")
    if hold <= 0 or t_start < t[0] or t_start + hold > t[-1]:
        raise MeasureError(f"droop: the window {t_start:.4g} s + {hold:.4g} s is not inside the run "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(t_start, t, v) - np.interp(t_start + hold, t, v))


def loop_errors(t, tap0, tap8, tp, vdd, skip=3, window=(0.4, 1.6)):
    """Per-cycle error of the closed loop, pairing by window: TAP8 edge of cycle n is the one edge of
    TAP0 edge n's direction within (t0[n] + window[0] Tp, t0[n] + window[1] Tp); e[n] = t8 - t0[n+1].
    The first `skip` TAP0 edges (start-up) are left out. No edge or two edges in a window is a slip,
    and the error series stops there."""
    t0, d0 = crossings(t, tap0, vdd / 2, "both")
    t8, d8 = crossings(t, tap8, vdd / 2, "both")
    t0, d0 = t0[skip:], d0[skip:]
    if t0.size < 3:
        raise MeasureError("loop_errors: too few TAP0 edges")
    e, ph, tl = [], [], []
    slip = False
    for n in range(t0.size - 1):
        sel = (d8 == d0[n]) & (t8 > t0[n] + window[0] * tp) & (t8 < t0[n] + window[1] * tp)
        if sel.sum() != 1:
            slip = True
            break
        e.append(float(t8[sel][0] - t0[n + 1]))
        ph.append("A" if d0[n] > 0 else "B")
        tl.append(float(t0[n]))
    if not e:
        raise MeasureError("loop_errors: no cycle could be paired")
    return {"e": np.array(e), "phase": np.array(ph), "t0": np.array(tl), "slip": slip}


def release(t, pre, prev, vdd, before=50e-12):
    """The preset's release: the time of PRE's one falling edge through VDD/2, and PREV `before`
    the time at which PRE last left 0.99 VDD ahead of it. PREV follows PRE's edge through the
    preset gate at once, so a reading on the edge would hold the release's own kick."""
    t = np.asarray(t, float)
    if np.size(prev) != t.size:
        raise MeasureError(f"release: {np.size(prev)} PREV values for {t.size} times")
    fall = crossings(t, pre, vdd / 2, "fall")
    if fall.size != 1:
        raise MeasureError(f"release: PRE falls through VDD/2 {fall.size} times, need once")
    start = crossings(t, pre, 0.99 * vdd, "fall")
    start = start[start <= fall[0]]
    if start.size == 0:
        raise MeasureError("release: PRE was never high before it fell")
    return float(fall[0]), _at(t, prev, float(start[-1]) - before)


def check_start(v_first, preset, start_err, late, tol=2e-3, least=100e-12):
    """Refuse a loop start that is not the circuit's preset or not the error that the bench set:
    VCTRL at the first counted launch within tol of the preset, and the first counted error
    `least` or more in size, positive (TAP8 late) for a late start and negative for an early one."""
    values = np.array([v_first, preset, start_err], float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"start: no figure to check ({v_first}, {preset}, {start_err})")
    if abs(v_first - preset) > tol:
        raise MeasureError(f"start: VCTRL {v_first:.4f} V at the first counted launch is "
                           f"{(v_first - preset) * 1e3:+.2f} mV off the preset {preset:.4f} V "
                           f"({tol * 1e3:.0f} mV allowed)")
    if abs(start_err) < least:
        raise MeasureError(f"start: the first counted error {start_err * 1e12:.1f} ps is under "
                           f"{least * 1e12:.0f} ps in size")
    if (start_err > 0) != bool(late):
        raise MeasureError(f"start: the first counted error {start_err * 1e12:.1f} ps is of the "
                           f"wrong sign for a{' late' if late else 'n early'} start")


def kick_size(t, vctrl, t_kick, before=0.05e-9, after=0.15e-9):
    """The VCTRL step made by the kick: V(t_kick + after) - V(t_kick - before)."""
    t = np.asarray(t, float)
    return _at(t, vctrl, t_kick + after) - _at(t, vctrl, t_kick - before)


def plot_lock(t, w, res, c, path):
    """Lock transient: VCTRL against time and e[n] per phase (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    a1.plot(np.asarray(t) * 1e9, w["vctrl"], lw=0.8)
    a1.set_ylabel("VCTRL (V)")
    e, ph, tl = res["e"], res["phase"], res["t0"]
    for p, mk in (("A", "o"), ("B", "s")):
        s = ph == p
        a2.plot(tl[s] * 1e9, e[s] * 1e12, mk, ms=3, label=f"phase {p}")
    a2.axhline(25, ls=":", c="k", lw=0.6)
    a2.axhline(-25, ls=":", c="k", lw=0.6)
    a2.set_ylabel("e (ps)")
    a2.set_xlabel("time (ns)")
    a2.legend(fontsize=7)
    a2.set_ylim(-200, 200)
    fig.suptitle(f"moltap lock transient, schematic, corner {c.name}, {c.fref/1e6:.0f} MHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
