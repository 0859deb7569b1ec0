"""Lock-flop readings of a search probe"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spicerun  # noqa: E402

NAMES = ["tap0", "tap8", "itap8", "d8", "d4", "vctrl", "vrefh", "prev"]
READ_AFTER = 0.3          # of Tp after a TAP0 rising edge, where the flops' outputs are read
PRESET_TOL_V = 2e-3
LOG_KEYS = ("tp", "tstep", "tread", "nread", "tstop", "tend")


class RunError(Exception):
    """A run that did not start or end as the deck set it up."""


def check_log(text):
    """The values that the deck echoed; fail on a fatal simulator message or a short run."""
    try:
        spicerun.check_log(text)
    except measure.MeasureError as err:
        raise RunError(str(err)) from None
    vals = {}
    for key in LOG_KEYS:
        found = re.findall(rf"^{key} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RunError(f"expected one '{key}' line in the log, found {len(found)}")
        try:
            vals[key] = float(found[0])
        except ValueError:
            raise RunError(f"'{key}' is not a number: {found[0]!r}") from None
    if vals["tend"] < vals["tstop"] * (1 - 1e-6):
        raise RunError(f"the run stopped at {vals['tend']:.6g} s, short of {vals['tstop']:.6g} s")
    if vals["nread"] < 1 or vals["nread"] != int(vals["nread"]):
        raise RunError(f"nread must be a whole number of readings, got {vals['nread']}")
    return vals


def check_start(t, vctrl, prev, tol=PRESET_TOL_V):
    """VCTRL must sit at the first preset (PREV) at t = 0."""
    if t[0] != 0.0:
        raise RunError(f"the waveform starts at {t[0]:.4g} s, not 0")
    if abs(vctrl[0] - prev[0]) > tol:
        raise RunError(f"VCTRL {vctrl[0]:.4f} V at t = 0 misses its preset {prev[0]:.4f} V")
    return float(vctrl[0])


def level(v, vdd, what, at):
    """A flop output read as a logic level; a value between 30 and 70 % of VDD is no reading."""
    if v >= 0.7 * vdd:
        return True
    if v <= 0.3 * vdd:
        return False
    raise measure.MeasureError(f"{what} reads {v:.3f} V at {at * 1e9:.3f} ns, neither low nor high")


def readings(t, w, vdd, tp, tread, nread):
    """One row per TAP0 rising edge from tread on, nread of them: (edge time, D8 high, D4 high,
    ITAP8's lead on the edge, VCTRL at the edge, ITAP8's falling edge less TAP8's).

    The lead is the edge's time less that of the ITAP8 falling edge nearest to it, within a period:
    positive when ITAP8 fell first (an early line)."""
    rises = measure.crossings(t, w["tap0"], vdd / 2, "rise")
    rises = rises[rises >= tread]
    falls = measure.crossings(t, w["itap8"], vdd / 2, "fall")
    if rises.size < nread:
        raise measure.MeasureError(f"{rises.size} TAP0 rising edges after {tread * 1e9:.3f} ns, "
                                   f"the reading needs {nread}")
    tap8_falls = measure.crossings(t, w["tap8"], vdd / 2, "fall")
    rows = []
    for edge in rises[:nread]:
        at = edge + READ_AFTER * tp
        if at > t[-1]:
            raise measure.MeasureError(f"the reading at {at * 1e9:.3f} ns lies past the run's end")
        d8 = level(float(np.interp(at, t, w["d8"])), vdd, "D8", at)
        d4 = level(float(np.interp(at, t, w["d4"])), vdd, "D4", at)
        near = falls[np.abs(falls - edge) < tp]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} ITAP8 falling edges within Tp of the TAP0 edge "
                                       f"at {edge * 1e9:.3f} ns, expected 1")
        twin = tap8_falls[np.abs(tap8_falls - near[0]) < tp / 4]
        if twin.size != 1:
            raise measure.MeasureError(f"{twin.size} TAP8 falling edges within Tp/4 of the ITAP8 edge "
                                       f"at {near[0] * 1e9:.3f} ns, expected 1")
        rows.append((float(edge), d8, d4, float(edge - near[0]), float(np.interp(edge, t, w["vctrl"])),
                     float(near[0] - twin[0])))
    return rows


def figures(rows, vrefh):
    """The logic's late readings (D8 or D4 high), the smallest ITAP8 lead, the largest distance of
    VCTRL from VREFH and the mean of ITAP8's edge less TAP8's over the readings."""
    if not rows:
        raise measure.MeasureError("no readings")
    late = sum(1 for r in rows if r[1] or r[2])
    lead = min(r[3] for r in rows)
    residue = max(abs(vrefh - r[4]) for r in rows)
    path = sum(r[5] for r in rows) / len(rows)
    return late, lead, residue, path


def main():
    try:
        run, text = spicerun.signoff_run()
        vdd = float(os.environ["SIGNOFF_VDD"])
        log = check_log(text)
        t, w = measure.read_wrdata(run / "probe.txt", NAMES)
        if t[-1] < log["tstop"] * (1 - 1e-6):
            raise RunError(f"the waveform ends at {t[-1]:.6g} s, short of {log['tstop']:.6g} s")
        v0 = check_start(t, w["vctrl"], w["prev"])
        print(f"probe: VCTRL {v0:.4f} V at t = 0, PRESEL step at {log['tstep'] * 1e9:.2f} ns, "
              f"readings from {log['tread'] * 1e9:.2f} ns, run reached {log['tend'] * 1e9:.3f} ns")
        rows = readings(t, w, vdd, log["tp"], log["tread"], int(log["nread"]))
        vrefh = float(w["vrefh"][-1])
        for edge, d8, d4, lead, vc, _ in rows:
            print(f"probe: TAP0 rise {edge * 1e9:8.3f} ns  D8 {'late ' if d8 else 'early'}  "
                  f"D4 {'late ' if d4 else 'done '}  ITAP8 lead {lead * 1e12:7.1f} ps  "
                  f"VCTRL {vc:.4f} V ({(vc - vrefh) * 1e3:+.1f} mV from VREFH)")
        late, lead, residue, path = figures(rows, vrefh)
        print(f"late_reads = {late}")
        print(f"itap8_lead_ps = {lead * 1e12:.2f}")
        print(f"itap8_path_ps = {path * 1e12:.2f}")
        print(f"preset_residue_mv = {residue * 1e3:.2f}")
    except (RunError, measure.MeasureError, OSError, KeyError, ValueError) as err:
        print(f"probe_post: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
