"""Phase-domain model of the moltap synchronous delay-locked line.

The loop is the one of M. Bazes, "A Novel Precision MOS Synchronous Delay
Line", IEEE JSSC SC-20(6), 1985: a sampling phase detector (a NOR-gate
amplifier whose starved pull-down ramps its output at slope S from the moment
the line's edge arrives, held on CR at the hold edge) and a charge-sharing
filter (CR shared with the control capacitance C_T on VCTRL). One update a
reference cycle, the two divided-clock phases A and B taking turns:

    e[n]  = T(V_seen[n]) - Tp  (+split/2 on phase A, -split/2 on phase B)
    Vs[n] = clip(V* + S e[n], amp_lo, amp_hi)
    V[n]  = (1 - B) V[n-1] + B Vs[n],          B = CR / (CR + C_T)

where e[n] = t(TAP8 edge n) - t(TAP0 edge n+1). The line's delay T falls as
VCTRL rises (VCTRL drives nmos starve gates), so a slow line (e > 0) raises
the held level, raises VCTRL and speeds the line up. Linearised, with
A = S K_DL and K_DL = |dT/dV|, every update multiplies the error by the root
r = 1 - B (A + 1) (Bazes, section IV).

Units inside: seconds, volts, farads, kelvin. Cycle n = 0 is phase A.
"""

from __future__ import annotations

import dataclasses
import math
from typing import Mapping, NamedTuple

import numpy as np
from numpy.polynomial import Polynomial
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

K_BOLTZMANN = 1.380649e-23  # J/K, exact (SI 2019)

PHASE_A, PHASE_B = 0, 1
REGION_NAMES = {1: "no ringing", 2: "decaying ringing", 3: "growing ringing", 4: "wrong sign"}


def _finite(name: str, *values: float) -> None:
    for x in values:
        if not np.all(np.isfinite(x)):
            raise ValueError(f"{name} must be finite, got {x!r}")


# ---- The line's tuning curve T(V) -------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class LineCurve:
    """T(V): the line's delay (TAP0 to TAP8) against VCTRL, fitted to sample points.

    Defined only on the sampled range [v_min, v_max]; a call outside it raises,
    as the curve says nothing there.
    """

    v_min: float
    v_max: float
    t_of_v: object  # callable, T(V) in s
    dt_dv: object  # callable, dT/dV in s/V (signed)

    def _check(self, v):
        v = np.asarray(v, dtype=float)
        _finite("VCTRL", v)
        span = self.v_max - self.v_min
        if np.any(v < self.v_min - 1e-9 * span) or np.any(v > self.v_max + 1e-9 * span):
            raise ValueError(
                f"VCTRL {v} outside the line curve's sampled range "
                f"[{self.v_min:.4g}, {self.v_max:.4g}] V: sample the line over the range the loop visits")
        return v

    def __call__(self, v):
        """T(V), s."""
        return self.t_of_v(self._check(v))

    def slope(self, v):
        """dT/dV, s/V (negative for the product's line)."""
        return self.dt_dv(self._check(v))

    def k_dl(self, v):
        """K_DL(V) = |dT/dV|, s/V."""
        return np.abs(self.slope(v))


def fit_line(v, t, kind: str = "poly", deg: int = 3, max_resid: float = 0.01) -> LineCurve:
    """Fit T(V) to sample points (v, t) with a smooth monotonic curve.

    kind = "poly": least-squares polynomial of degree min(deg, len(v) - 1);
    raises if its worst residual exceeds max_resid of the span of t or if
    dT/dV changes sign on [v_min, v_max] (checked on 1001 points).
    kind = "pchip": monotone piecewise-cubic Hermite interpolant through the
    points (C1, exact at the points).
    The samples must be finite, at distinct v, and strictly monotonic in t.
    """
    v = np.asarray(v, dtype=float).ravel()
    t = np.asarray(t, dtype=float).ravel()
    if v.size != t.size or v.size < 2:
        raise ValueError(f"need at least 2 points of equal count, got {v.size} v and {t.size} t")
    _finite("line samples", v, t)
    if np.any(t <= 0):
        raise ValueError("line delays must be positive")
    order = np.argsort(v)
    v, t = v[order], t[order]
    if np.any(np.diff(v) <= 0):
        raise ValueError("line samples repeat a VCTRL value")
    dt = np.diff(t)
    if not (np.all(dt < 0) or np.all(dt > 0)):
        raise ValueError("line curve is not monotonic in VCTRL")
    if kind == "pchip":
        f = PchipInterpolator(v, t, extrapolate=False)
        return LineCurve(float(v[0]), float(v[-1]), f, f.derivative())
    if kind != "poly":
        raise ValueError(f"unknown fit kind {kind!r}")
    f = Polynomial.fit(v, t, min(deg, v.size - 1))
    resid = np.max(np.abs(f(v) - t)) / (t.max() - t.min())
    if resid > max_resid:
        raise ValueError(f"polynomial fit misses the samples by {resid:.2%} of their span")
    df = f.deriv()
    grid = np.linspace(v[0], v[-1], 1001)
    if not (np.all(df(grid) * dt[0] > 0)):
        raise ValueError("polynomial fit is not monotonic on the sampled range")
    return LineCurve(float(v[0]), float(v[-1]), f, df)


# ---- Loop parameters ---------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class LoopParams:
    """The loop at one corner and one reference period.

    tp      reference period, s
    B       share ratio CR / (CR + C_T)
    S       amplifier ramp slope, V/s (the held level rises S per second of error)
    v_star  V*: the VCTRL at which the amp's held level means zero error, V
    vdd     supply, V
    line    T(V) as a LineCurve, or sample points (v, t) fitted by fit_line
    amp_lo, amp_hi  rails of the held level (default 0 and vdd), V
    split_s A/B offset, s: phase A sees +split/2, phase B -split/2
    f_old   fraction of the line that an edge in flight crosses before the share lands
    held    measured held level as (e, Vs - V*) points, or None for the straight line of slope S
            between the rails; outside the table the level stays at its end values
    pre     share of the line's delay ahead of TAP0 (its pre-stages): TAP0 itself moves with
            VCTRL, so an update between two TAP0 edges moves the error by pre (T(old) - T(new))
    """

    tp: float
    B: float
    S: float
    v_star: float
    vdd: float
    line: LineCurve
    amp_lo: float = 0.0
    amp_hi: float | None = None
    split_s: float = 0.0
    f_old: float = 0.0
    held: tuple | None = None
    pre: float = 0.0

    def __post_init__(self):
        if not isinstance(self.line, LineCurve):
            object.__setattr__(self, "line", fit_line(*self.line))
        if self.amp_hi is None:
            object.__setattr__(self, "amp_hi", self.vdd)
        _finite("loop parameters", self.tp, self.B, self.S, self.v_star, self.vdd,
                self.amp_lo, self.amp_hi, self.split_s, self.f_old)
        if self.tp <= 0 or self.vdd <= 0 or self.S <= 0:
            raise ValueError("tp, vdd and S must be positive")
        if not 0 < self.B < 1:
            raise ValueError(f"B must lie in (0, 1), got {self.B}")
        if not 0 <= self.f_old < 1:
            raise ValueError(f"f_old must lie in [0, 1), got {self.f_old}")
        _finite("pre", self.pre)
        if not 0 <= self.pre < 1 or not self.f_old + self.pre < 1:
            raise ValueError(f"pre must lie in [0, 1 - f_old), got {self.pre}")
        if self.held is not None:
            e, dv = (np.asarray(x, dtype=float).ravel() for x in self.held)
            _finite("held table", e, dv)
            if e.size < 2 or e.size != dv.size:
                raise ValueError("the held table needs at least 2 points of equal count")
            if np.any(np.diff(e) <= 0) or np.any(np.diff(dv) < 0):
                raise ValueError("the held table must rise with the error")
            object.__setattr__(self, "held", (e, dv))
        if not self.amp_lo < self.amp_hi:
            raise ValueError("amp_lo must lie below amp_hi")


# ---- Small-signal loop -------------------------------------------------------------------


def gain_A(p: LoopParams, v: float) -> float:
    """A = S K_DL(V), with the sign of -dT/dV.

    For the product's line (T falls as V rises) this is S |dT/dV|. A line that
    rises with V (a sign fault) gives A < 0, and the root then says so.
    """
    return float(-p.S * p.line.slope(v))


def root(A: float, B: float) -> float:
    """r = 1 - B (A + 1): the factor on the error per update (Bazes, section IV)."""
    return 1.0 - B * (A + 1.0)


def region(r: complex) -> int:
    """Region of the root, 1..4 (names in REGION_NAMES), after Bazes, section IV.

    1 'no ringing'        0 <= r < 1   (r = 0: settles in one update)
    2 'decaying ringing' -1 <  r < 0
    3 'growing ringing'       r <= -1  (r = -1, a sustained ring, is not settling)
    4 'wrong sign'            r >= 1   (r = 1, no correction, is not settling)
    A complex root (roots_general) rings: 2 if |r| < 1, else 3.
    """
    r = complex(r)
    _finite("root", r.real, r.imag)
    if r.imag != 0.0:
        return 2 if abs(r) < 1 else 3
    x = r.real
    if x >= 1:
        return 4
    if x >= 0:
        return 1
    if x > -1:
        return 2
    return 3


def static_error(p: LoopParams) -> float:
    """e = (T(V*) - Tp) / (1 + A): the type-0 loop's static error, s.

    A is taken at V*, the point of the expansion; exact for a linear line and
    first order otherwise. The A/B split is not in it (see split_gain).
    """
    return float((p.line(p.v_star) - p.tp) / (1.0 + gain_A(p, p.v_star)))


def split_gain(A: float, B: float) -> float:
    """e_split / (split/2) = 1 + B A / (1 + r): the alternating part of the error.

    An offset that alternates with the phase is answered one update late, so
    the loop does not remove it; it passes this factor (> 1) of it.
    """
    return 1.0 + B * A / (1.0 + root(A, B))


def lock_point(p: LoopParams) -> float:
    """V_lock with V = clip(V* + S (T(V) - Tp)): the loop's fixed point, V (split left out).

    Solved by brentq on the line curve's sampled range.
    """
    g = lambda v: held_level(p, float(p.line(v)) - p.tp) - v
    a, b = p.line.v_min, p.line.v_max
    if g(a) * g(b) > 0:
        raise ValueError("the loop has no fixed point on the line curve's sampled range")
    return brentq(g, a, b, xtol=1e-15, rtol=1e-14)


def roots_general(A: float, B: float, f_old: float) -> np.ndarray:
    """Roots of z^2 - (1 - B - B A (1 - f_old)) z + B A f_old = 0, largest |z| first.

    From V_seen[n] = (1 - f_old) V[n-1] + f_old V[n-2]. With f_old = 0 the
    roots are r = 1 - B (A + 1) and 0.
    """
    _finite("roots_general inputs", A, B, f_old)
    z = np.roots([1.0, -(1.0 - B - B * A * (1.0 - f_old)), B * A * f_old]).astype(complex)
    z = z[np.argsort(-np.abs(z), kind="stable")]
    return z.real if np.all(z.imag == 0) else z


# ---- Large-signal loop -------------------------------------------------------------------


class Run(NamedTuple):
    e: np.ndarray  # e[n], s
    v: np.ndarray  # V[n], VCTRL after update n, V
    phase: np.ndarray  # PHASE_A or PHASE_B for cycle n


def held_level(p: LoopParams, e: float) -> float:
    """Vs = clip(V* + S e, amp_lo, amp_hi), or V* plus the measured held table at e: the sampled
    amp output, V. Any object with v_star, S, amp_lo and amp_hi serves; held is optional."""
    held = getattr(p, "held", None)
    if held is None:
        level = p.v_star + p.S * e
    else:
        level = p.v_star + float(np.interp(e, held[0], held[1]))
    return min(max(level, p.amp_lo), p.amp_hi)


def share(p: LoopParams, v_prev: float, vs: float) -> float:
    """V[n] = (1 - B) V[n-1] + B Vs[n]: charge sharing of CR with C_T."""
    return (1.0 - p.B) * v_prev + p.B * vs


def v_seen(p: LoopParams, v1: float, v2: float) -> float:
    """V_seen[n] = (1 - f_old) V[n-1] + f_old V[n-2]: the VCTRL an edge in flight crosses."""
    return (1.0 - p.f_old) * v1 + p.f_old * v2


def simulate(p: LoopParams, v0: float, n: int, kick=None, phase_step=None,
             first_update: int = 0, first_phase: int = PHASE_A) -> Run:
    """Run the discrete loop for n cycles from VCTRL = v0 (V[-1] = V[-2] = v0).

    e[n] = T(V_seen[n]) - Tp +- split/2 (phase A +, B -), Vs[n] = held_level,
    V[n] = share(V[n-1], Vs[n]); no share (V[n] = V[n-1]) for n < first_update.

    kick = (k, dv): VCTRL steps by dv before edge k enters the line, so edge k is
    the first to see it, over its whole flight and in its pre-stages (V[k-1]
    includes the step; for k = 0 the step is on v0).

    phase_step = (k, d): every reference edge from edge k+1 on is late by d s.
    The line is launched by the reference, so TAP0 edge j and TAP8 edge j
    (j >= k+1) move by d together and their errors are unchanged; only cycle k,
    whose two edges TAP8 edge k (launched before the step) and TAP0 edge k+1
    (after it) straddle the step, sees e[k] - d. The loop therefore has no
    lasting error from a reference phase step; it answers a one-cycle pulse.

    first_phase: the phase of cycle 0 (PHASE_A or PHASE_B); the phases then alternate.
    """
    if int(n) != n or n < 1:
        raise ValueError(f"n must be a positive count, got {n}")
    _finite("v0", v0)
    n = int(n)
    k_kick, dv = kick if kick is not None else (-1, 0.0)
    k_step, d = phase_step if phase_step is not None else (-1, 0.0)
    _finite("kick and phase step", dv, d)
    for k in (k_kick, k_step):
        if k != -1 and not 0 <= k < n:
            raise ValueError(f"cycle {k} outside 0..{n - 1}")
    vh = np.full(n + 2, float(v0))  # vh[j + 2] = V[j]; vh[0], vh[1] = V[-2], V[-1]
    e = np.empty(n)
    if first_phase not in (PHASE_A, PHASE_B):
        raise ValueError(f"first_phase must be PHASE_A or PHASE_B, got {first_phase!r}")
    phase = (np.arange(n) + first_phase) % 2
    kicked = lambda j: dv if j == k_kick else 0.0
    for j in range(n):
        if j == k_kick:
            vh[j + 1] += dv
        v1, v2 = vh[j + 1], vh[j] + kicked(j)
        err = p.line(v_seen(p, v1, v2)) - p.tp
        if p.pre:
            err += p.pre * (p.line(v2) - p.line(vh[j + 1] + kicked(j + 1)))
        err += p.split_s / 2 if phase[j] == PHASE_A else -p.split_s / 2
        if j == k_step:
            err -= d
        e[j] = err
        vh[j + 2] = share(p, vh[j + 1], held_level(p, err)) if j >= first_update else vh[j + 1]
    return Run(e, vh[2:].copy(), phase)


# ---- Standby relock ----------------------------------------------------------------------


def relock(p: LoopParams, v_lock: float, droop_v: float, first_update: int = 3,
           n_check: int = 12) -> float:
    """Worst |e| over wake cycles n_check..n_check+8 after a standby droop, s.

    Standby keeps the band and CCTRL, opens the share switch and stops the
    launch; VCTRL droops by leakage (droop_v, from a leakage bench, is the
    caller's). VCTRL starts at v_lock - droop_v (v_lock: the VCTRL held before
    standby, e.g. lock_point(p)). Cycles count from 1 at the wake's first
    launch; CRA and CRB sample fresh levels but no share lands before cycle
    first_update, then the loop runs. The error is absolute, so a static error
    or split is in it. The wake may land on either phase: both are run and the
    worse is returned.
    """
    _finite("relock inputs", v_lock, droop_v)
    if int(first_update) != first_update or int(n_check) != n_check or not 1 <= first_update <= n_check:
        raise ValueError("need counts 1 <= first_update <= n_check")
    worst = 0.0
    for q in (p, dataclasses.replace(p, split_s=-p.split_s)):
        run = simulate(q, v_lock - droop_v, n_check + 8, first_update=first_update - 1)
        worst = max(worst, float(np.max(np.abs(run.e[n_check - 1:n_check + 8]))))
    return worst


def cycles_within(e, tol: float):
    """First cycle from which every |e| stays below tol, or None."""
    e = np.asarray(e, dtype=float)
    bad = np.flatnonzero(np.abs(e) >= tol)
    if bad.size == 0:
        return 0
    return int(bad[-1]) + 1 if bad[-1] + 1 < e.size else None


def recal_relock(p: LoopParams, v_preset: float, probes: int, probe_cycles: int,
                 tol: float = 2e-12, n_track: int = 400) -> dict:
    """Relock after a frequency change with recalibration.

    The search makes `probes` probes of probe_cycles reference cycles each (the last presets the
    chosen band), then the loop tracks from the preset v_preset in that band for n_track cycles.
    Returns the search's cycles, the tracking cycles until every later error stays within tol of
    its phase's final value (the mean of that phase over the last 16 cycles, so that an A/B split
    is not read as a failure to settle), their sum, and the worst |e| over the last 16 cycles (s).
    Both first phases are run and the worse is kept. A loop still settling in the last quarter of
    the run raises.
    """
    _finite("recal inputs", v_preset, tol)
    for name, x in (("probes", probes), ("probe_cycles", probe_cycles)):
        if int(x) != x or x < 1:
            raise ValueError(f"{name} must be a positive count, got {x}")
    search = int(probes) * int(probe_cycles)
    track, final = 0, 0.0
    for phase in (PHASE_A, PHASE_B):
        run = simulate(p, v_preset, n_track, first_phase=phase)
        last = slice(n_track - 16, n_track)
        finals = np.array([np.mean(run.e[last][run.phase[last] == q]) for q in (PHASE_A, PHASE_B)])
        n = cycles_within(run.e - finals[run.phase], tol)
        if n is None or n > 3 * n_track // 4:
            raise ValueError(f"the loop does not settle within {tol * 1e12:.0f} ps in {n_track} cycles")
        track = max(track, n)
        final = max(final, float(np.max(np.abs(run.e[last]))))
    return {"search_cycles": search, "track_cycles": track, "cycles": search + track, "final_s": final}


# ---- Random jitter (an estimate) ---------------------------------------------------------


def rj_estimate(sigma_stage_s: float, n_inv: int, cr: float, temp_k: float, B: float,
                A: float, K_DL: float) -> dict:
    """Random jitter at the last tap, rms: an ESTIMATE, not a simulation of noise.

    line:    sigma_line = sqrt(n_inv) sigma_stage (stage noise uncorrelated within a cycle)
    sampler: sigma_V^2 = B^2 (kT/CR) / (1 - r^2)  (kT/CR held, B of it into VCTRL
             per update, filtered by the root r); sigma_t = K_DL sigma_V
    total:   sqrt(sigma_line^2 + sigma_t^2)
    sigma_stage comes from .noise on one stage; amplifier, switch and supply
    noise are not in it. Returns seconds (and sigma_V in volts).
    """
    _finite("rj inputs", sigma_stage_s, n_inv, cr, temp_k, B, A, K_DL)
    if sigma_stage_s < 0 or n_inv < 1 or cr <= 0 or temp_k <= 0 or K_DL < 0:
        raise ValueError("rj inputs out of range")
    r = root(A, B)
    if not abs(r) < 1:
        raise ValueError(f"root {r} does not settle: no stationary jitter")
    line = math.sqrt(n_inv) * sigma_stage_s
    sigma_v = math.sqrt(B * B * K_BOLTZMANN * temp_k / cr / (1.0 - r * r))
    sampler = K_DL * sigma_v
    return {"line_s": line, "sampler_s": sampler, "total_s": math.hypot(line, sampler),
            "sigma_v": sigma_v, "root": r, "kind": "estimate"}


# ---- Band choice -------------------------------------------------------------------------


def lock_band(curves, tp: float, v_lo: float, v_hi: float, v_star: float):
    """Choose the band and the lock VCTRL for period tp.

    curves: {band: LineCurve or (v, t)} or a sequence indexed by band. Among
    bands whose T(V) reaches tp inside [v_lo, v_hi], take the one whose T(V*)
    is nearest tp (a tie goes to the lower band number), then solve
    T(V_lock) = tp by brentq. lock_pos = (V_lock - V*) / ((v_hi - v_lo) / 2).
    Returns (band, v_lock, lock_pos); raises ValueError when no band reaches tp,
    and when a band's curve was not sampled over the whole window.
    """
    _finite("lock_band inputs", tp, v_lo, v_hi, v_star)
    if not v_lo < v_star < v_hi:
        raise ValueError("need v_lo < v_star < v_hi")
    items = curves.items() if isinstance(curves, Mapping) else enumerate(curves)
    best = None
    for band, c in sorted(items, key=lambda kv: kv[0]):
        c = c if isinstance(c, LineCurve) else fit_line(*c)
        g_lo, g_hi = float(c(v_lo)) - tp, float(c(v_hi)) - tp
        if g_lo * g_hi > 0:
            continue
        dist = abs(float(c(v_star)) - tp)
        if best is None or dist < best[0]:
            best = (dist, band, c)
    if best is None:
        raise ValueError(f"no band reaches Tp = {tp:.4g} s inside [{v_lo}, {v_hi}] V")
    _, band, c = best
    v_lock = brentq(lambda v: float(c(v)) - tp, v_lo, v_hi, xtol=1e-15, rtol=1e-14)
    return band, v_lock, (v_lock - v_star) / ((v_hi - v_lo) / 2)
