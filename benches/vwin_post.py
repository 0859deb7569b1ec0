"""Window comparator trip points"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from model.spicerun import check_end, check_log  # noqa: E402,F401

NAMES = ["vctrl", "hi", "lo", "vrefh", "vrefl", "vrefh_nom", "vrefl_nom"]
SCHEDULE = ["vdd", "tturn", "tend"]

PRESET_SHARE = 0.1      # HI within this share of VSS and LO of VDD at t = 0 and at the end
HYST_SHARE = 0.1        # half-width of the crossing band on HI and LO, against slow edges


# ---- run log

def parse_schedule(log):
    """The deck's 'vwin schedule:' line as a dict of floats (volts and seconds)."""
    lines = [ln for ln in log.splitlines() if ln.startswith("vwin schedule:")]
    if len(lines) != 1:
        raise MeasureError(f"vwin schedule: expected one line, found {len(lines)}")
    tokens = lines[0][len("vwin schedule:"):].split()
    if len(tokens) != 2 * len(SCHEDULE):
        raise MeasureError(f"vwin schedule: expected {len(SCHEDULE)} name-value pairs, got {tokens!r}")
    schedule = {}
    for name, text in zip(tokens[::2], tokens[1::2]):
        if name not in SCHEDULE or name in schedule:
            raise MeasureError(f"vwin schedule: unexpected or repeated name {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"vwin schedule: {name} is not a number ({text!r})") from None
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"vwin schedule: {name} must be finite and > 0, got {text!r}")
        schedule[name] = value
    if schedule["tturn"] >= schedule["tend"]:
        raise MeasureError(f"vwin schedule: turn {schedule['tturn']} s not before the end {schedule['tend']} s")
    return schedule


def check_state(waves, vdd, index, when):
    """HI low and LO high (VCTRL below the window) at the given sample."""
    limit = PRESET_SHARE * vdd
    bad = []
    if waves["hi"][index] > limit:
        bad.append(f"hi {waves['hi'][index]:.3f} V")
    if waves["lo"][index] < vdd - limit:
        bad.append(f"lo {waves['lo'][index]:.3f} V")
    if bad:
        raise MeasureError(f"HI not low or LO not high {when}: " + ", ".join(bad))


# ---- figures

def one_edge(t, v, vdd, edge, start, stop, what):
    """The time of the single `edge` crossing of v between start and stop; none or several fail."""
    times, dirs = crossings(t, v, vdd / 2, "both", hyst=HYST_SHARE * vdd)
    inside = (times > start) & (times <= stop)
    want = 1 if edge == "rise" else -1
    found = times[inside & (dirs == want)]
    other = times[inside & (dirs != want)]
    if found.size != 1 or other.size:
        raise MeasureError(f"{what}: expected one {edge} between {start:.4g} and {stop:.4g} s, "
                           f"found {found.size} and {other.size} opposite")
    return float(found[0])


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def trips(t, waves, vdd, tturn):
    """VCTRL at each comparator switch (volts): HI sets rising and clears falling; LO clears on the
    way up and sets on the way down."""
    t_end = t[-1]
    edges = {
        "hi_set": one_edge(t, waves["hi"], vdd, "rise", t[0], tturn, "HI on the way up"),
        "hi_clear": one_edge(t, waves["hi"], vdd, "fall", tturn, t_end, "HI on the way down"),
        "lo_clear": one_edge(t, waves["lo"], vdd, "fall", t[0], tturn, "LO on the way up"),
        "lo_set": one_edge(t, waves["lo"], vdd, "rise", tturn, t_end, "LO on the way down"),
    }
    if not edges["lo_clear"] < edges["hi_set"] or not edges["hi_clear"] < edges["lo_set"]:
        raise MeasureError(f"comparators switched out of order: {edges}")
    return {k: level_at(t, waves["vctrl"], v) for k, v in edges.items()}


def figures(levels, vrefh_nom, vrefl_nom):
    """Trip errors against the nominal references and each comparator's hysteresis, in mV.
    The error that the logic sees is the one where each flag sets: HI rising, LO on the way down."""
    for name in ("hi_set", "hi_clear", "lo_set", "lo_clear"):
        if name not in levels or not np.isfinite(levels[name]):
            raise MeasureError(f"figures: no trip level {name}")
    if not (np.isfinite(vrefh_nom) and np.isfinite(vrefl_nom) and vrefh_nom > vrefl_nom > 0):
        raise MeasureError(f"figures: references out of order ({vrefh_nom}, {vrefl_nom})")
    out = {
        "hi_set_mv": 1e3 * (levels["hi_set"] - vrefh_nom),
        "hi_clear_mv": 1e3 * (levels["hi_clear"] - vrefh_nom),
        "lo_set_mv": 1e3 * (levels["lo_set"] - vrefl_nom),
        "lo_clear_mv": 1e3 * (levels["lo_clear"] - vrefl_nom),
        "hi_hyst_mv": 1e3 * (levels["hi_set"] - levels["hi_clear"]),
        "lo_hyst_mv": 1e3 * (levels["lo_clear"] - levels["lo_set"]),
    }
    out["trip_err_mv"] = max(abs(out["hi_set_mv"]), abs(out["lo_set_mv"]))
    return out


def steady(t, v, what):
    """The median of a reference over the run; it must stay within 5 mV of it throughout."""
    mid = float(np.median(v))
    if np.max(np.abs(v - mid)) > 5e-3:
        raise MeasureError(f"{what} moves by {1e3 * np.max(np.abs(v - mid)):.1f} mV during the run")
    return mid


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set (run under signoff)")
    run = Path(os.environ["SIGNOFF_DIR"])
    log = (run / "run.log").read_text()
    check_log(log)
    schedule = parse_schedule(log)
    vdd = schedule["vdd"]
    t, waves = read_wrdata(run / "vwin_waves.txt", NAMES, singlescale=True)
    check_state(waves, vdd, 0, "at t = 0")
    check_end(t, schedule["tend"])
    check_state(waves, vdd, -1, "at the end")

    # read the references
    refs = {name: steady(t, waves[name], name) for name in ("vrefh", "vrefl", "vrefh_nom", "vrefl_nom")}
    print(f"vwin: VREFH {refs['vrefh']:.4f} V (nominal {refs['vrefh_nom']:.4f}), "
          f"VREFL {refs['vrefl']:.4f} V (nominal {refs['vrefl_nom']:.4f})")

    # find the four trips
    levels = trips(t, waves, vdd, schedule["tturn"])
    for name, value in levels.items():
        print(f"vwin: {name} at VCTRL {value:.4f} V")

    # print the figures
    print(f"ladder_h_mv = {1e3 * (refs['vrefh'] - refs['vrefh_nom']):.3f}")
    print(f"ladder_l_mv = {1e3 * (refs['vrefl'] - refs['vrefl_nom']):.3f}")
    for name, value in figures(levels, refs["vrefh_nom"], refs["vrefl_nom"]).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as err:
        sys.exit(f"vwin_post: {err}")
