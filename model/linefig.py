"""Line-bench figures: band coverage and overlap, tap spacing and A/B skew.

Definitions: the moltap architecture, 'Benches and figures', line. Times in seconds inside;
figures in ns, % and ps as their names say. Every function raises MeasureError on a
missing, short or garbled input.
"""

import re

import numpy as np

from model.measure import MeasureError, crossings

BAND_LINE = re.compile(r"^band (\d+) delay_at_vrefh (\S+) delay_at_vrefl (\S+)\s*$")
FINAL_LINE = re.compile(r"^final band (\d+) vctrl (\S+) delay (\S+) tp (\S+)\s*$")
NOMINAL_LINE = re.compile(r"^window: .* nominal ([01]) ")


def parse_log(text):
    """Band table, final-run line and nominal flag from the line deck's output."""
    bands, final, nominal = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        m = BAND_LINE.match(line)
        if m:
            try:
                bands[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
            except ValueError:
                raise MeasureError(f"garbled band line: {line!r}") from None
            continue
        m = FINAL_LINE.match(line)
        if m:
            try:
                final = (int(m.group(1)), float(m.group(2)), float(m.group(3)), float(m.group(4)))
            except ValueError:
                raise MeasureError(f"garbled final line: {line!r}") from None
            continue
        m = NOMINAL_LINE.match(line)
        if m:
            nominal = m.group(1) == "1"
    if nominal is None:
        raise MeasureError("no 'window:' line: the deck did not reach its operating point")
    if final is None:
        raise MeasureError("no 'final band' line: the Tp search did not finish")
    if nominal and sorted(bands) != list(range(16)):
        raise MeasureError(f"nominal run with bands {sorted(bands)}, need 0..15")
    return bands, final, nominal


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


def _first_after(times, t0):
    later = times[times > t0]
    if later.size == 0:
        raise MeasureError(f"no edge after {t0:.4g} s")
    return float(later[0])


def spacing_err_pct(t, taps, tp, t_start, level=0.6):
    """Worst |t(TAP i) - t(TAP i-1) - Tp/8| / (Tp/8) * 100 over i = 1..8, for the first rising
    and the first falling edge launched after t_start (both phases)."""
    if len(taps) != 9:
        raise MeasureError(f"need TAP0..TAP8, got {len(taps)} waveforms")
    worst = 0.0
    for edge in ("rise", "fall"):
        prev = _first_after(crossings(t, taps[0], level, edge), t_start)
        for v in taps[1:]:
            this = _first_after(crossings(t, v, level, edge), prev)
            worst = max(worst, abs((this - prev) - tp / 8) / (tp / 8) * 100.0)
            prev = this
    return worst


def phase_skew_ps(t, clk_in, launch, tap8, sp8, sp8b, t_start, level=0.6):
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
