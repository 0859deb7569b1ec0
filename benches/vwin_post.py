"""Window comparator trip points"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, crossings, read_wrdata, schedule_values  # noqa: E402
from model.spicerun import check_end, check_log, signoff_run  # noqa: E402,F401

NAMES = ["vctrl", "hi", "lo", "vrefh", "vrefl", "vrefh_nom", "vrefl_nom"]
SCHEDULES = {"vwin sweep:": ["vdd", "low", "high"], "vwin ramp:": ["vdd", "rate", "tturn", "tend"]}

STATE_SHARE = 0.1       # a flag within this share of a rail is low or high
HYST_SHARE = 0.1        # half-width of the crossing band on HI and LO
END_TOL_V = 1e-3        # a sweep must start and stop within this of its ends
STEADY_V = 5e-3         # a reference may move by this much during the run


# ---- run log

def parse_schedule(log):
    """The deck's one schedule line: ('sweep' or 'ramp', {name: float})."""
    found = [(head, ln) for ln in log.splitlines() for head in SCHEDULES if ln.startswith(head)]
    if len(found) != 1:
        raise MeasureError(f"vwin schedule: expected one sweep or ramp line, found {len(found)}")
    head, line = found[0]
    schedule = schedule_values(line, head, SCHEDULES[head])
    kind = head.split()[1].rstrip(":")
    if kind == "sweep" and not schedule["low"] < schedule["high"] < schedule["vdd"]:
        raise MeasureError(f"vwin schedule: sweep ends out of order {schedule}")
    if kind == "ramp" and schedule["tturn"] >= schedule["tend"]:
        raise MeasureError(f"vwin schedule: turn {schedule['tturn']} s not before the end {schedule['tend']} s")
    return kind, schedule


def check_state(waves, vdd, index, hi_high, when):
    """HI and LO at one sample: HI as hi_high says, LO the other way."""
    limit = STATE_SHARE * vdd
    want = {"hi": hi_high, "lo": not hi_high}
    bad = [f"{name} {waves[name][index]:.3f} V" for name, high in want.items()
           if (waves[name][index] < vdd - limit if high else waves[name][index] > limit)]
    if bad:
        raise MeasureError(f"HI {'high' if hi_high else 'low'} and LO {'low' if hi_high else 'high'} "
                           f"expected {when}: " + ", ".join(bad))


def check_ends(waves, first, last, what):
    """A sweep that starts and stops where the schedule says."""
    v = waves["vctrl"]
    if abs(v[0] - first) > END_TOL_V or abs(v[-1] - last) > END_TOL_V:
        raise MeasureError(f"{what}: VCTRL runs from {v[0]:.4f} to {v[-1]:.4f} V, "
                           f"not from {first:.4f} to {last:.4f} V")


def split_ramp(t, waves, tturn):
    """The ramp's way up (to the turn) and way down (from the turn), each as (t, waves)."""
    up, down = t <= tturn, t >= tturn
    if np.count_nonzero(up) < 3 or np.count_nonzero(down) < 3:
        raise MeasureError(f"ramp: fewer than 3 samples on one side of the turn at {tturn:.4g} s")
    return (t[up], {k: v[up] for k, v in waves.items()}), (t[down], {k: v[down] for k, v in waves.items()})


# ---- figures

def one_edge(x, v, vdd, edge, what):
    """The scale value of the single `edge` crossing of v; none, several or an opposite edge fail."""
    values, dirs = crossings(x, v, vdd / 2, "both", hyst=HYST_SHARE * vdd)
    want = 1 if edge == "rise" else -1
    found, other = values[dirs == want], values[dirs != want]
    if found.size != 1 or other.size:
        raise MeasureError(f"{what}: expected one {edge}, found {found.size} and {other.size} opposite")
    return float(found[0])


def trips(up, down, vdd):
    """VCTRL at each switch (volts). On the way up LO clears, then HI sets; on the way down HI
    clears, then LO sets. up and down are (scale, waves), each scale increasing."""
    (xu, wu), (xd, wd) = up, down
    edges_up = {"lo_clear": one_edge(xu, wu["lo"], vdd, "fall", "LO on the way up"),
                "hi_set": one_edge(xu, wu["hi"], vdd, "rise", "HI on the way up")}
    edges_down = {"hi_clear": one_edge(xd, wd["hi"], vdd, "fall", "HI on the way down"),
                  "lo_set": one_edge(xd, wd["lo"], vdd, "rise", "LO on the way down")}
    if not edges_up["lo_clear"] < edges_up["hi_set"] or not edges_down["hi_clear"] < edges_down["lo_set"]:
        raise MeasureError(f"comparators switched out of order: {edges_up} {edges_down}")
    levels = {k: float(np.interp(x, xu, wu["vctrl"])) for k, x in edges_up.items()}
    levels.update({k: float(np.interp(x, xd, wd["vctrl"])) for k, x in edges_down.items()})
    return levels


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


def steady(values, what):
    """The median of a reference over the run; it must stay within STEADY_V of it throughout."""
    values = np.concatenate(values)
    mid = float(np.median(values))
    if np.max(np.abs(values - mid)) > STEADY_V:
        raise MeasureError(f"{what} moves by {1e3 * np.max(np.abs(values - mid)):.1f} mV during the run")
    return mid


def load(run, kind, schedule):
    """The way up and the way down as (scale, waves), checked at their start and end."""
    vdd = schedule["vdd"]
    if kind == "sweep":
        up = read_wrdata(run / "vwin_up.txt", NAMES, singlescale=True)
        down = read_wrdata(run / "vwin_down.txt", NAMES, singlescale=True)
        check_ends(up[1], schedule["low"], schedule["high"], "up sweep")
        check_ends(down[1], schedule["high"], schedule["low"], "down sweep")
    else:
        t, waves = read_wrdata(run / "vwin_ramp.txt", NAMES, singlescale=True)
        check_end(t, schedule["tend"])
        up, down = split_ramp(t, waves, schedule["tturn"])
    check_state(up[1], vdd, 0, False, "where VCTRL starts")
    check_state(up[1], vdd, -1, True, "at the top of the way up")
    check_state(down[1], vdd, 0, True, "at the top of the way down")
    check_state(down[1], vdd, -1, False, "where VCTRL ends")
    return up, down


def main():
    run, log = signoff_run()
    kind, schedule = parse_schedule(log)
    up, down = load(run, kind, schedule)
    print(f"vwin: {kind} from {up[1]['vctrl'][0]:.4f} V to {up[1]['vctrl'][-1]:.4f} V and back")

    # read the references
    refs = {name: steady([up[1][name], down[1][name]], name)
            for name in ("vrefh", "vrefl", "vrefh_nom", "vrefl_nom")}
    print(f"vwin: VREFH {refs['vrefh']:.4f} V (nominal {refs['vrefh_nom']:.4f}), "
          f"VREFL {refs['vrefl']:.4f} V (nominal {refs['vrefl_nom']:.4f})")

    # find the four trips
    levels = trips(up, down, schedule["vdd"])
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
