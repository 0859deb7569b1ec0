"""Measurements that turn ngspice waveforms into moltap's figures.

Used by the line, model and loop benches. Quantities are in seconds, volts and amperes
inside; a function that returns a figure in ps, mW or % says so in its name. Definitions
follow the moltap architecture, sections 'Loop equations' and 'Benches and figures', and
finding R5 of the design review of the moltap plan (settling judged per phase, e[n]
against e[n-2]; dj_pp_ps p-p over both phases; agreement per phase on e - e_final).

Every function raises MeasureError on a missing, empty, NaN, non-monotonic-time or
garbled input; none returns a zero or a default in place of a figure it could not make.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure: missing, empty, NaN, out of order or garbled."""


# ---- input checks ----------------------------------------------------------------------

def _array(x, what, min_len=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{what}: not numeric ({err})") from None
    if a.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{what}: {a.size} values, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        i = int(np.argmin(np.isfinite(a)))
        raise MeasureError(f"{what}: NaN or infinite value at index {i}")
    return a


def _increasing(a, what):
    bad = np.flatnonzero(np.diff(a) <= 0)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(f"{what}: not strictly increasing at index {i + 1} "
                           f"({a[i]:.12g} then {a[i + 1]:.12g})")


def _trace(t, v, what, min_len=2):
    t = _array(t, f"{what}: time", min_len)
    v = _array(v, f"{what}: values", min_len)
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} times but {v.size} values")
    _increasing(t, f"{what}: time")
    return t, v


def _scalar(x, what, positive=False):
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number ({x!r})") from None
    if not np.isfinite(f) or (positive and f <= 0):
        raise MeasureError(f"{what}: must be finite{' and > 0' if positive else ''}, got {x!r}")
    return f


def _count(x, what, least):
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or x < least:
        raise MeasureError(f"{what}: must be an integer >= {least}, got {x!r}")
    return int(x)


def _phases(phase, n, what):
    """Phase labels as a boolean array (True = A); they must alternate, as TAP0's edges do."""
    p = np.asarray(phase)
    if p.ndim != 1 or p.size != n:
        raise MeasureError(f"{what}: {p.size} phase labels for {n} errors")
    if not np.all((p == "A") | (p == "B")):
        raise MeasureError(f"{what}: phase labels must be 'A' or 'B'")
    is_a = p == "A"
    if np.any(is_a[1:] == is_a[:-1]):
        raise MeasureError(f"{what}: phases do not alternate A/B (TAP0 launches them in turn)")
    return is_a


def _dirs(d, n, what):
    d = _array(d, what, 1)
    if d.size != n:
        raise MeasureError(f"{what}: {d.size} directions for {n} edges")
    if not np.all((d == 1) | (d == -1)):
        raise MeasureError(f"{what}: directions must be +1 or -1")
    if np.any(d[1:] == d[:-1]):
        raise MeasureError(f"{what}: directions do not alternate (not one edge train)")
    return d.astype(int)


def _final_per_phase(e, is_a, given, what):
    """e_final for phases A and B: the given value(s), else the mean of the last 4 of each phase."""
    if given is None:
        if min(np.count_nonzero(is_a), np.count_nonzero(~is_a)) < 4:
            raise MeasureError(f"{what}: fewer than 4 values of a phase for e_final")
        return np.mean(e[is_a][-4:]), np.mean(e[~is_a][-4:])
    if isinstance(given, dict):
        if set(given) != {"A", "B"}:
            raise MeasureError(f"{what}: e_final must have keys 'A' and 'B', got {sorted(given)}")
        return _scalar(given["A"], f"{what}: e_final A"), _scalar(given["B"], f"{what}: e_final B")
    f = _scalar(given, f"{what}: e_final")
    return f, f


# ---- 1. ngspice wrdata -----------------------------------------------------------------

def schedule_values(line, head, names):
    """A deck's schedule line 'HEAD name value name value ...' as {name: float}: each of `names`
    once, each value finite and > 0 (volts and seconds)."""
    what = head.rstrip(":")
    tokens = line[len(head):].split()
    if len(tokens) != 2 * len(names):
        raise MeasureError(f"{what}: expected {len(names)} name-value pairs, got {tokens!r}")
    schedule = {}
    for name, text in zip(tokens[::2], tokens[1::2]):
        if name not in names or name in schedule:
            raise MeasureError(f"{what}: unexpected or repeated name {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{what}: {name} is not a number ({text!r})") from None
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{what}: {name} must be finite and > 0, got {text!r}")
        schedule[name] = value
    return schedule


def schedule_line(log, head):
    """The one line of a run log that starts with `head`."""
    lines = [ln for ln in log.splitlines() if ln.startswith(head)]
    if len(lines) != 1:
        raise MeasureError(f"{head.rstrip(':')}: expected one line, found {len(lines)}")
    return lines[0]


def read_wrdata(path, names, singlescale=False):
    """Read an ngspice `wrdata` text file: returns (t, {name: values}).

    Without `set wr_singlescale` ngspice writes one (time, value) pair of columns per
    vector; every pair's time column must equal the first. With it (singlescale=True) it
    writes one time column, then one column per vector. No header (`set wr_vecnames` off).
    Time must increase strictly: a bench writing long runs sets `numdgt` high enough (e.g.
    `set numdgt=12`) that no two time points print alike; a repeated time is refused.
    """
    names = list(names)
    if (not names or len(set(names)) != len(names)
            or not all(isinstance(s, str) and s for s in names)):
        raise MeasureError(f"read_wrdata: names must be distinct non-empty strings, got {names!r}")
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"read_wrdata: cannot read {p}: {err}") from None
    lines = text.rstrip().split("\n") if text.strip() else []
    ncol = 1 + len(names) if singlescale else 2 * len(names)
    rows = []
    for k, line in enumerate(lines, 1):
        tok = line.split()
        if len(tok) != ncol:
            scale = "single" if singlescale else "paired"
            raise MeasureError(f"read_wrdata: {p} line {k}: {len(tok)} columns, expected {ncol} "
                               f"for {len(names)} vectors ({scale} scale)")
        rows.append(tok)
    if len(rows) < 3:
        raise MeasureError(f"read_wrdata: {p}: {len(rows)} rows, need at least 3")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for k, tok in enumerate(rows, 1):
            for s in tok:
                try:
                    float(s)
                except ValueError:
                    raise MeasureError(
                        f"read_wrdata: {p} line {k}: non-numeric token {s!r}") from None
        raise
    if not np.all(np.isfinite(data)):
        k = int(np.argmin(np.all(np.isfinite(data), axis=1))) + 1
        raise MeasureError(f"read_wrdata: {p} line {k}: NaN or infinite value")
    t = data[:, 0]
    _increasing(t, f"read_wrdata: {p}: time (if two times print alike, set numdgt higher)")
    if singlescale:
        values = {nm: data[:, 1 + j].copy() for j, nm in enumerate(names)}
    else:
        for j in range(1, len(names)):
            if not np.array_equal(data[:, 2 * j], t):
                raise MeasureError(
                    f"read_wrdata: {p}: time column of {names[j]!r} differs from the first")
        values = {nm: data[:, 2 * j + 1].copy() for j, nm in enumerate(names)}
    return t.copy(), values


# ---- 2. level crossings ----------------------------------------------------------------

def crossings(t, v, level, edge, hyst=0.0):
    """Times where v crosses `level`, by linear interpolation between samples.

    edge: 'rise' or 'fall' returns the times; 'both' returns (times, directions) with +1
    for a rise and -1 for a fall. hyst (V, >= 0) is a half-width: an edge counts only once
    v has gone from level - hyst to level + hyst (or back), and its time is the last
    crossing of `level` itself before that, so noise around the level gives one edge.
    With hyst = 0, samples at or above the level count as high. A trace that never crosses
    gives an empty result, which the edge-train functions refuse.
    """
    t, v = _trace(t, v, "crossings")
    level = _scalar(level, "crossings: level")
    hyst = _scalar(hyst, "crossings: hyst")
    if hyst < 0:
        raise MeasureError(f"crossings: hyst must be >= 0, got {hyst}")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"crossings: edge must be 'rise', 'fall' or 'both', got {edge!r}")
    high = v >= level + hyst
    low = (v <= level - hyst) if hyst > 0 else ~high
    state = np.where(high, 1, np.where(low, -1, 0))
    pos = np.flatnonzero(state)                      # samples outside the band
    st = state[pos]
    flip = np.flatnonzero(st[1:] != st[:-1]) + 1
    j, d = pos[flip], st[flip]                       # first sample past the band, direction
    below, above = np.flatnonzero(v < level), np.flatnonzero(v >= level)
    k = np.empty(j.size, dtype=int)                  # the segment k -> k+1 that crosses level
    up = d > 0
    k[up] = below[np.searchsorted(below, j[up]) - 1]      # last sample below, before a rise
    k[~up] = above[np.searchsorted(above, j[~up]) - 1]    # last sample at/above, before a fall
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    if edge == "both":
        return tc, d.astype(int)
    return tc[d > 0] if edge == "rise" else tc[d < 0]


# ---- 3. edge errors --------------------------------------------------------------------

@dataclass(frozen=True)
class EdgeErrors:
    e: np.ndarray          # e[n] = t(TAP8 edge n) - t(TAP0 edge n+1), seconds
    phase: np.ndarray      # 'A' where TAP0 edge n rises, 'B' where it falls
    slip: bool             # a cycle slip or a broken pairing (reported, not raised)
    reasons: tuple         # why slip is set, for the bench's log


def edge_errors(tap0_t, tap0_dir, tap8_t, tap8_dir, tp):
    """Last-tap errors e[n] = t(TAP8 edge n) - t(TAP0 edge n+1) (moltap architecture,
    'Loop equations'), with TAP8 edge i paired with TAP0 edge i by index: both trains start
    from one static state, and the line does not invert.

    phase[n] is 'A' for a rising TAP0 edge n, 'B' for a falling one. slip is set when a
    pair's directions differ, a TAP8 edge is not later than its TAP0 edge, TAP8 has fewer
    edges than the errors need (or more than were launched), or |e[n] - e[n-2]| > tp/2
    anywhere. Garbled trains (NaN, out of order, non-alternating, bad directions) raise.
    """
    t0 = _array(tap0_t, "edge_errors: TAP0 times", 2)
    t8 = _array(tap8_t, "edge_errors: TAP8 times", 1)
    _increasing(t0, "edge_errors: TAP0 times")
    _increasing(t8, "edge_errors: TAP8 times")
    d0 = _dirs(tap0_dir, t0.size, "edge_errors: TAP0 directions")
    d8 = _dirs(tap8_dir, t8.size, "edge_errors: TAP8 directions")
    tp = _scalar(tp, "edge_errors: tp", positive=True)
    reasons = []
    n = min(t8.size, t0.size - 1)
    if t8.size < t0.size - 1:
        reasons.append(f"TAP8 has {t8.size} edges, TAP0 {t0.size}: an edge is missing")
    if t8.size > t0.size:
        reasons.append(f"TAP8 has {t8.size} edges, more than the {t0.size} launched")
    m = min(t8.size, t0.size)
    if np.any(d8[:m] != d0[:m]):
        reasons.append(f"direction mismatch from edge {int(np.argmax(d8[:m] != d0[:m]))}")
    if np.any(t8[:m] <= t0[:m]):
        reasons.append(f"TAP8 edge {int(np.argmax(t8[:m] <= t0[:m]))} not after its TAP0 edge")
    e = t8[:n] - t0[1:n + 1]
    jump = np.abs(e[2:] - e[:-2]) > tp / 2
    if np.any(jump):
        reasons.append(f"|e[n] - e[n-2]| > Tp/2 at n = {int(np.argmax(jump)) + 2}")
    phase = np.where(d0[:n] > 0, "A", "B")
    return EdgeErrors(e=e, phase=phase, slip=bool(reasons), reasons=tuple(reasons))


# ---- 4. lock figures -------------------------------------------------------------------

def lock_figures(e, phase, n_last=16, settle_s=2e-12, bound_s=50e-12, slip=False):
    """The loop bench's lock figures (moltap architecture, 'Benches and figures'; R5).

    Over the last n_last cycles W:
      locked      1 if |e[n] - e[n-2]| < settle_s (per phase) and |e[n]| < bound_s for
                  every n in W and no slip, else 0
      tap8_err_ps worst |e| over W, both phases
      dj_pp_ps    max(e) - min(e) over W, both phases together (what a controller sees)
      split_ps    |mean(e_A) - mean(e_B)| over W
      settle_cycle first n (>= 2) from which |e[m] - e[m-2]| < settle_s for every m >= n,
                  or None
    A/B alternation is a split, not a failure to settle (R5). Fewer than n_last + 2 cycles
    raise.
    """
    n_last = _count(n_last, "lock_figures: n_last", 2)
    e = _array(e, "lock_figures: e", n_last + 2)
    is_a = _phases(phase, e.size, "lock_figures")
    settle_s = _scalar(settle_s, "lock_figures: settle_s", positive=True)
    bound_s = _scalar(bound_s, "lock_figures: bound_s", positive=True)
    if not isinstance(slip, (bool, np.bool_)):
        raise MeasureError(f"lock_figures: slip must be a bool, got {slip!r}")
    step_ok = np.abs(e[2:] - e[:-2]) < settle_s            # index i is cycle n = i + 2
    w = slice(e.size - n_last, e.size)
    ew, aw = e[w], is_a[w]
    locked = bool(np.all(step_ok[-n_last:]) and np.all(np.abs(ew) < bound_s) and not slip)
    bad = np.flatnonzero(~step_ok)
    settle = 2 if bad.size == 0 else (int(bad[-1]) + 3 if bad[-1] + 3 < e.size else None)
    return {
        "locked": int(locked),
        "tap8_err_ps": float(np.max(np.abs(ew))) * 1e12,
        "dj_pp_ps": float(np.max(ew) - np.min(ew)) * 1e12,
        "split_ps": float(abs(np.mean(ew[aw]) - np.mean(ew[~aw]))) * 1e12,
        "settle_cycle": settle,
    }


# ---- 5. power --------------------------------------------------------------------------

def mean_current(t, i, t0, t1):
    """Mean of a signed current over [t0, t1]: the trapezoid integral over (t1 - t0), with i
    interpolated at t0 and t1."""
    t, i = _trace(t, i, "mean_current")
    t0, t1 = _scalar(t0, "mean_current: t0"), _scalar(t1, "mean_current: t1")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"mean_current: need {t[0]} <= t0 < t1 <= {t[-1]}, got t0={t0}, t1={t1}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (t1 - t0))


def mean_power_mw(t, i_load, vdd, t0, t1):
    """Mean supply power in mW over [t0, t1]: vdd times the mean current into the load. i_load is
    signed, positive where the load draws (a zero-volt source in series with the load's supply pin,
    + on the supply side, reads so in ngspice), so charge that flows back to the supply counts
    against the power. A load that returns more than it draws is refused."""
    vdd = _scalar(vdd, "mean_power_mw: vdd", positive=True)
    current = mean_current(t, i_load, t0, t1)
    if current <= 0:
        raise MeasureError(f"mean_power_mw: the load returns {-current:.4g} A on average: the current's "
                           "sign is wrong or the probe is not in the supply")
    return vdd * current * 1e3


# ---- 6. model agreement ----------------------------------------------------------------

def agree_pct(e_tran, e_model, phase, e_final_tran=None, e_final_model=None, skip=0, n=20):
    """Model against transistors, in % (moltap architecture, 'Benches and figures'; R5).

    ê = e - e_final per phase; e_final is given (a number, or {'A': .., 'B': ..}) or is
    the mean of the last 4 values of that phase. The first `skip` cycles are dropped (the
    cycle that holds a reference phase step is the stimulus itself). The figure is
    100 * max over the next n cycles, both phases, of |ê_model - ê_tran| / |ê_tran[skip]|.
    Raises when the lengths differ, fewer than skip + n cycles exist, or |ê_tran[skip]|
    < 1e-15 s (no response to compare).
    """
    skip = _count(skip, "agree_pct: skip", 0)
    n = _count(n, "agree_pct: n", 1)
    et = _array(e_tran, "agree_pct: e_tran", 1)
    em = _array(e_model, "agree_pct: e_model", 1)
    if et.size != em.size:
        raise MeasureError(f"agree_pct: {et.size} transistor errors but {em.size} model errors")
    if et.size < skip + n:
        raise MeasureError(f"agree_pct: {et.size} cycles, need skip + n = {skip + n}")
    is_a = _phases(phase, et.size, "agree_pct")
    fa, fb = _final_per_phase(et, is_a, e_final_tran, "agree_pct: tran")
    ma, mb = _final_per_phase(em, is_a, e_final_model, "agree_pct: model")
    ht = et - np.where(is_a, fa, fb)
    hm = em - np.where(is_a, ma, mb)
    ref = abs(ht[skip])
    if ref < 1e-15:
        raise MeasureError(f"agree_pct: first kept transistor error {ref:.3g} s < 1e-15 s")
    w = slice(skip, skip + n)
    return 100.0 * float(np.max(np.abs(hm[w] - ht[w]))) / ref


# ---- 7. settling -----------------------------------------------------------------------

def settling(e, phase, tol_s, e_final=None):
    """First cycle n such that |e[m] - e_final(phase m)| < tol_s for every m >= n, or None.

    e_final per phase as in agree_pct: given, else the mean of the last 4 values of that
    phase (R5: an A/B split is not an error left to settle).
    """
    e = _array(e, "settling: e", 1)
    is_a = _phases(phase, e.size, "settling")
    tol_s = _scalar(tol_s, "settling: tol_s", positive=True)
    fa, fb = _final_per_phase(e, is_a, e_final, "settling")
    bad = np.flatnonzero(np.abs(e - np.where(is_a, fa, fb)) >= tol_s)
    if bad.size == 0:
        return 0
    return int(bad[-1]) + 1 if bad[-1] + 1 < e.size else None
