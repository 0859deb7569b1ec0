"""Wrong-sign updates of the fast-start run"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loopfig, measure, spicerun  # noqa: E402

NAMES = ["tap0", "tap8", "vctrl", "vrefh", "shr_a", "shr_b", "share_en", "va", "vb", "q"]
SHARES = 12
JUDGE_S = 50e-12
PRESET_TOL_V = 2e-3


class RunError(Exception):
    """A run that did not start or end as the bench set it up."""


def check_log(text):
    """Values the deck echoed (tp, tstop, tend, preset vrefh); fail on a fatal simulator message."""
    try:
        spicerun.check_log(text)
    except measure.MeasureError as err:
        raise RunError(str(err)) from None
    vals = {}
    for key, pattern in (("tp", r"^tp (\S+)\s*$"), ("tstop", r"^tstop (\S+)\s*$"),
                         ("tend", r"^tend (\S+)\s*$"), ("vrefh", r"^preset vrefh (\S+)\s*$")):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise RunError(f"expected one '{key}' line in the log, found {len(found)}")
        try:
            vals[key] = float(found[0])
        except ValueError:
            raise RunError(f"'{key}' is not a number: {found[0]!r}") from None
    if vals["tend"] < vals["tstop"] * (1 - 1e-6):
        raise RunError(f"the run stopped at {vals['tend']:.6g} s, short of {vals['tstop']:.6g} s")
    return vals


def check_start(t, vctrl, vrefh, tol=PRESET_TOL_V):
    """VCTRL at t = 0 must sit at the preset (VREFH at t = 0)."""
    if t[0] != 0.0:
        raise RunError(f"the waveform starts at {t[0]:.4g} s, not 0")
    if abs(vctrl[0] - vrefh[0]) > tol:
        raise RunError(f"VCTRL {vctrl[0]:.4f} V at t = 0 misses its preset {vrefh[0]:.4f} V")
    return float(vctrl[0])


def share_windows(t, shr_a, shr_b, vdd, t_from):
    """Share pulses after t_from, in time order: (start, end, 'A' or 'B'); each must alternate."""
    out = []
    for name, w in (("A", shr_a), ("B", shr_b)):
        tr, dr = measure.crossings(t, w, vdd / 2, "both")
        tr, dr = tr[tr > t_from], dr[tr > t_from]
        if dr.size and dr[0] < 0:
            tr, dr = tr[1:], dr[1:]
        for k in range(0, dr.size - 1, 2):
            if dr[k] < 0 or dr[k + 1] > 0:
                raise measure.MeasureError(f"share {name}: edges out of order near {tr[k]:.4g} s")
            out.append((float(tr[k]), float(tr[k + 1]), name))
    out.sort()
    for (s0, e0, p0), (s1, _, p1) in zip(out, out[1:]):
        if p0 == p1:
            raise measure.MeasureError(f"two {p0} shares in a row at {s0:.4g} and {s1:.4g} s")
        if s1 < e0:
            raise measure.MeasureError(f"shares A and B overlap at {s1:.4g} s")
    return out


def updates(t, vctrl, shares, errors, before=50e-12):
    """One row per share: (start, phase, error, VCTRL step).

    The step of share n is VCTRL 50 ps before share n + 1 starts less VCTRL 50 ps before share n
    starts, so it holds the share's own charge and its gates' injection. Its error is the cycle whose
    closing TAP0 edge is the last one before the share starts; its phase must be the share's.
    """
    e, ph, t0 = errors["e"], errors["phase"], errors["t0"]
    close = np.append(t0[1:], np.inf)
    rows = []
    for (s, _, p), (s_next, _, _) in zip(shares, shares[1:]):
        k = np.flatnonzero(close < s)
        if k.size == 0:
            continue
        k = int(k[-1])
        if ph[k] != p:
            raise measure.MeasureError(f"share {p} at {s:.4g} s follows a phase-{ph[k]} sample")
        v0 = float(np.interp(s - before, t, vctrl))
        v1 = float(np.interp(s_next - before, t, vctrl))
        rows.append((s, p, float(e[k]), v1 - v0))
    return rows


def wrong_sign(rows, judge=JUDGE_S):
    """Steps that move VCTRL toward a faster line while the line is too fast (e < 0, VCTRL rising),
    or toward a slower one while it is too slow; only errors beyond `judge` are judged, as inside
    it the step's sign also carries the sampler's static offset. Returns (wrong, judged)."""
    wrong = judged = 0
    for _, _, e, dv in rows:
        if abs(e) < judge:
            continue
        judged += 1
        if (e < 0 and dv > 0) or (e > 0 and dv < 0):
            wrong += 1
    return wrong, judged


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        log = check_log((run / "run.log").read_text())
        t, w = measure.read_wrdata(run / "wrong_sign.txt", NAMES)
        v_start = check_start(t, w["vctrl"], w["vrefh"])
        print(f"wrong_sign: VCTRL {v_start:.4f} V at t = 0 (VREFH {log['vrefh']:.4f} V), "
              f"run reached {log['tend']*1e9:.3f} ns")
        t_on = measure.crossings(t, w["share_en"], vdd / 2, "rise")
        if t_on.size != 1:
            raise RunError(f"SHARE_EN rose {t_on.size} times")
        shares = share_windows(t, w["shr_a"], w["shr_b"], vdd, t_on[0])
        # band 0 at VREFH runs the line down to 0.39 Tp at ff, below the loop bench's pairing window;
        # same-direction edges lie 2 Tp apart, so a window 1.8 Tp wide still holds one edge a cycle
        errors = loopfig.loop_errors(t, w["tap0"], w["tap8"], log["tp"], vdd, skip=0, window=(0.1, 1.9))
        rows = updates(t, w["vctrl"], shares, errors)
        if len(rows) < SHARES:
            raise RunError(f"{len(rows)} shares measured, the run must give {SHARES}")
        rows = rows[:SHARES]
        for s, p, e, dv in rows:
            print(f"wrong_sign: share {p} at {s*1e9:8.3f} ns, error {e*1e12:9.1f} ps, "
                  f"VCTRL step {dv*1e3:+8.3f} mV")
        wrong, judged = wrong_sign(rows)
        if judged == 0:
            raise RunError(f"no share saw an error beyond {JUDGE_S*1e12:.0f} ps: the line did not start fast")
        print(f"wrong_sign: {judged} of {len(rows)} shares judged (|e| >= {JUDGE_S*1e12:.0f} ps), "
              f"VCTRL {np.interp(rows[0][0], t, w['vctrl']):.4f} V -> "
              f"{np.interp(rows[-1][0], t, w['vctrl']):.4f} V")
        print(f"wrong_sign_updates = {wrong}")
    except (RunError, measure.MeasureError, OSError, KeyError) as err:
        print(f"wrong_sign_post: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
