"""Line-bench figures: band coverage and overlap, tap spacing and A/B skew.

Definitions: the moltap architecture, 'Benches and figures', line. Times in seconds inside;
figures in ns, % and ps as their names say. Every function raises MeasureError on a
missing, short or garbled input.
"""

import re

import numpy as np

from model.measure import MeasureError, crossings

BAND_LINE = re.compile(r"^band (\d+) delay_at_vrefh (\S+) delay_at_vrefl (\S+)\s*$")


def parse_band_lines(text):
    """{band: (delay at VREFH, delay at VREFL)} from 'band K delay_at_vrefh S delay_at_vrefl S'
    lines; a garbled or repeated line fails, and so does a text with none."""
    bands = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("band ") or "delay_at_vrefh" not in line:
            continue
        m = BAND_LINE.match(line)
        if not m:
            raise MeasureError(f"garbled band line: {line!r}")
        k = int(m.group(1))
        if k in bands:
            raise MeasureError(f"band {k} printed twice")
        try:
            bands[k] = (float(m.group(2)), float(m.group(3)))
        except ValueError:
            raise MeasureError(f"garbled band line: {line!r}") from None
    if not bands:
        raise MeasureError("no band lines")
    return bands


def line_delay(t, tap0, tap8, level, t_from=None, by_time=False):
    """TAP0 -> TAP8 delay, the mean of a rising and a falling edge. Edges are paired by count:
    the line does not invert, so the n-th TAP8 edge of a direction is the n-th TAP0 edge's.
    Without t_from the second rising and second falling TAP0 edges are taken (a line that
    stood still delays its first edge differently); with it, the first of each after t_from.
    With by_time the TAP8 edge is the first of its direction after the TAP0 edge, which holds
    for a delay shorter than the time between two edges of a direction even where the line
    lost a pulse earlier in the run."""
    t = np.asarray(t, dtype=float)
    a, b = np.asarray(tap0, dtype=float), np.asarray(tap8, dtype=float)
    if a.size == 0 or b.size == 0 or (a[0] >= level) != (b[0] >= level):
        raise MeasureError("TAP0 and TAP8 must start at the same level")
    out = []
    for edge in ("rise", "fall"):
        e0, e8 = crossings(t, a, level, edge), crossings(t, b, level, edge)
        if t_from is None:
            n = 1
        else:
            later = np.flatnonzero(e0 > t_from)
            if later.size == 0:
                raise MeasureError(f"no TAP0 {edge} after {t_from:.4g} s")
            n = int(later[0])
        if n >= e0.size:
            raise MeasureError(f"TAP0 has no {edge} edge number {n + 1}")
        if by_time:
            after = e8[e8 > e0[n]]
            if after.size == 0:
                raise MeasureError(f"no TAP8 {edge} after TAP0's at {e0[n]:.4g} s")
            out.append(after[0] - e0[n])
            continue
        if n >= e8.size:
            raise MeasureError(f"TAP0 or TAP8 has no {edge} edge number {n + 1}")
        out.append(e8[n] - e0[n])
    if min(out) <= 0:
        raise MeasureError(f"TAP8 edge before its TAP0 edge: {out}")
    return float(np.mean(out))


def second_launch(t, launch, level):
    """Just before the launch's second edge. The first edge leaves a line that stood still and
    is slower; every later edge follows its predecessor by one reference period."""
    return launch_edge(t, launch, level, 2)


def launch_edge(t, launch, level, n):
    """Just before the launch's n-th edge (from 1); the launch must have one edge more."""
    tc, _ = crossings(t, launch, level, "both")
    if n < 1 or tc.size < n + 1:
        raise MeasureError(f"the launch has {tc.size} edges, need {n + 1}")
    return float(tc[n - 1]) - 1e-12


def clock_launch(t, clk_in, launch, level, n):
    """Just before the first launch edge after the n-th rising CLK_IN edge (from 1). The launch is
    counted from the clock and not by its own edges, because whether the reset release toggles the
    launch once depends on the divider's state at the operating point."""
    rises = crossings(t, clk_in, level, "rise")
    if n < 1 or rises.size < n:
        raise MeasureError(f"CLK_IN has {rises.size} rising edges, need {n}")
    edges, _ = crossings(t, launch, level, "both")
    after = edges[edges > rises[n - 1]]
    if after.size == 0:
        raise MeasureError(f"no launch edge after CLK_IN's rising edge {n}")
    return float(after[0]) - 1e-12


def secant(points, target):
    """The VCTRL at which the straight line through two (VCTRL, delay) points gives target."""
    (v1, t1), (v2, t2) = points
    if t1 == t2 or v1 == v2:
        raise MeasureError(f"secant: flat or repeated points {points}")
    return v2 + (target - t2) * (v2 - v1) / (t2 - t1)


def band_figures(bands):
    """tp_lo_ns = min_k T(k, VREFH); tp_hi_ns = max_k T(k, VREFL);
    overlap_min_pct = min_k (T(k, VREFL) - T(k+1, VREFH)) / T(k+1, VREFH) * 100."""
    ks = sorted(bands)
    if len(ks) < 2 or ks != list(range(len(ks))):
        raise MeasureError(f"band table needs consecutive bands from 0, got {ks}")
    t_hi = np.array([bands[k][0] for k in ks])   # delay at VREFH (the band's fast end)
    t_lo = np.array([bands[k][1] for k in ks])   # delay at VREFL (the band's slow end)
    if not (np.all(np.isfinite(t_hi)) and np.all(np.isfinite(t_lo))) or np.any(t_hi <= 0):
        raise MeasureError("band table holds a non-positive or non-finite delay")
    overlap = (t_lo[:-1] - t_hi[1:]) / t_hi[1:] * 100.0
    return {"tp_lo_ns": float(t_hi.min() * 1e9), "tp_hi_ns": float(t_lo.max() * 1e9),
            "overlap_min_pct": float(overlap.min())}


def tp_lo_band0(delay):
    """tp_lo_ns from one read: T(0, VREFH) in s, as ns. Band 0 switches no bank capacitor in, so it
    is the fastest band and min_k T(k, VREFH) is its delay at VREFH. A delay that is not a positive
    finite number, or is 1 us or more (a value not in seconds), fails."""
    try:
        d = float(delay)
    except (TypeError, ValueError):
        raise MeasureError(f"tp_lo: band 0's delay at VREFH is not a number: {delay!r}") from None
    if not np.isfinite(d) or d <= 0 or d >= 1e-6:
        raise MeasureError(f"tp_lo: band 0's delay at VREFH must be a positive time under 1 us in s, got {d!r}")
    return d * 1e9


def band_plan(estimates, spacing, edges, settle=0.7e-9, margin=0.3e-9, stretch=1.05, start=0.5e-9,
              through=()):
    """Segments of a stepped band-table run: one a band, in the order of `estimates` (the
    expected delay from the launch to TAP8 of each band). Each segment sets its band at
    t_change, waits `settle`, then launches edges[k] edges spacing[k] apart, the launch level
    flipping with each, and lasts until the last edge is through TAP8 with `stretch` and
    `margin` to spare. In the segments listed in `through` the first edge is let through TAP8
    before the second is launched. Returns [(t_change, [launch edge times])] and the stop time."""
    if settle <= 0 or stretch < 1 or margin < 0:
        raise MeasureError(f"band_plan: bad timing settle={settle} stretch={stretch} margin={margin}")
    ests = [float(e) for e in estimates]
    if not ests or not all(np.isfinite(e) and e > 0 for e in ests):
        raise MeasureError(f"band_plan: delay estimates must be positive, got {ests}")
    if len(edges) != len(ests) or min(edges) < 2:
        raise MeasureError(f"band_plan: need two or more edges for each of {len(ests)} bands")
    if len(spacing) != len(ests) or not all(np.isfinite(s) and s > 0 for s in spacing):
        raise MeasureError(f"band_plan: need a positive edge spacing for each of {len(ests)} bands")
    plan, t = [], float(start)
    for k, (est, n, gap) in enumerate(zip(ests, edges, spacing)):
        launch = [t + settle + j * gap for j in range(n)]
        if k in through:
            launch = launch[:1] + [x + stretch * est + margin for x in launch[1:]]
        plan.append((t, launch))
        t = launch[-1] + stretch * est + margin
    return plan, t


def segment_delays(t, tap0, tap8, level, plan, t_stop, hyst=0.0):
    """Per segment of `plan` (see band_plan): the TAP0 -> TAP8 delay of each launched edge, in
    launch order, or None for a segment whose edges do not pair: TAP0 and TAP8 must each cross
    exactly once per launched edge inside the segment, in the same alternating directions."""
    t = np.asarray(t, dtype=float)
    if t.size < 3:
        raise MeasureError("segment_delays: trace too short")
    if t[-1] < t_stop * (1 - 1e-9):
        raise MeasureError(f"segment_delays: run ended at {t[-1]:.6g} s before {t_stop:.6g} s")
    c0, d0 = crossings(t, tap0, level, "both", hyst)
    c8, d8 = crossings(t, tap8, level, "both", hyst)
    ends = [seg[0] for seg in plan[1:]] + [t_stop]
    out = []
    for (begin, launch), end in zip(plan, ends):
        i0 = (c0 >= begin) & (c0 < end)
        i8 = (c8 >= begin) & (c8 < end)
        a, da, b, db = c0[i0], d0[i0], c8[i8], d8[i8]
        n = len(launch)
        if (a.size != n or b.size != n or np.any(da != db) or np.any(da[1:] == da[:-1])
                or np.any(a < launch[0]) or np.any(b <= a)):
            out.append(None)
            continue
        out.append([float(x) for x in b - a])
    return out


def _first_after(times, t0):
    later = times[times > t0]
    if later.size == 0:
        raise MeasureError(f"no edge after {t0:.4g} s")
    return float(later[0])


def tap_spacings(t, taps, t_start, level):
    """{"rise": [...], "fall": [...]}: t(TAP i) - t(TAP i-1) for i = 1..8, for the first rising
    and the first falling TAP0 edge after t_start (both phases), each tap's edge the first of
    its direction after the tap before."""
    if len(taps) != 9:
        raise MeasureError(f"need TAP0..TAP8, got {len(taps)} waveforms")
    out = {}
    for edge in ("rise", "fall"):
        prev = _first_after(crossings(t, taps[0], level, edge), t_start)
        out[edge] = []
        for v in taps[1:]:
            this = _first_after(crossings(t, v, level, edge), prev)
            out[edge].append(this - prev)
            prev = this
    return out


def spacing_err_pct(t, taps, tp, t_start, level):
    """Worst |t(TAP i) - t(TAP i-1) - Tp/8| / (Tp/8) * 100 over i = 1..8, for the first rising
    and the first falling edge launched after t_start (both phases)."""
    spacings = tap_spacings(t, taps, t_start, level)
    return max(abs(d - tp / 8) / (tp / 8) * 100.0 for edge in spacings.values() for d in edge)


def phase_skew_ps(t, clk_in, launch, tap8, sp8, sp8b, t_start, level):
    """|T_A - T_B|: from the CLK_IN rising edge that launched each phase to the node that its
    sampler sees (SP8 rises for phase A, SP8B rises for phase B)."""
    clk = crossings(t, clk_in, level, "rise")
    out = []
    for launch_edge, sp in (("rise", sp8), ("fall", sp8b)):
        tl = _first_after(crossings(t, launch, level, launch_edge), t_start)
        before = clk[clk < tl]
        if before.size == 0:
            raise MeasureError("no CLK_IN edge before the launch")
        t8 = _first_after(crossings(t, tap8, level, launch_edge), tl)
        ts = _first_after(crossings(t, sp, level, "rise"), t8 - 200e-12)
        out.append(ts - before[-1])
    return abs(out[0] - out[1]) * 1e12
