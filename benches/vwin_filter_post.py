"""Window comparator HI under the A/B alternation and a drift"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, crossings, read_wrdata, schedule_line, schedule_values  # noqa: E402
from model.spicerun import check_end, signoff_run  # noqa: E402

NAMES = ["vctrl", "vf", "hi", "vrefh"]
SCHEDULE = ["vdd", "hold", "alternate", "drift", "tend"]

MEAN_S = 10e-9          # VCTRL is read as its mean over one period of the alternation
HOLD_S = 0.2e-6         # the alternation's swing is read over the end of the hold
STATE_SHARE = 0.1       # HI within this share of VSS at t = 0
HYST_SHARE = 0.1        # half-width of the crossing band on HI


def parse_schedule(log):
    """The deck's 'vwin_filter schedule:' line as a dict of floats (volts and seconds)."""
    head = "vwin_filter schedule:"
    schedule = schedule_values(schedule_line(log, head), head, SCHEDULE)
    order = [schedule[k] for k in ("hold", "alternate", "drift", "tend")]
    if any(b <= a for a, b in zip(order, order[1:])) or schedule["alternate"] - schedule["hold"] < HOLD_S:
        raise MeasureError(f"vwin_filter schedule: times out of order or hold too short {order}")
    return schedule


def hi_sets(t, hi, vdd, schedule):
    """The times where HI sets: once before the hold, once with the alternation, once on the drift;
    HI must clear between them and start low."""
    if hi[0] > STATE_SHARE * vdd:
        raise MeasureError(f"HI {hi[0]:.3f} V at t = 0, not low")
    times, dirs = crossings(t, hi, vdd / 2, "both", hyst=HYST_SHARE * vdd)
    order = [int(d) for d in dirs]
    if order != [1, -1, 1, -1, 1]:
        shown = " ".join("rise" if d > 0 else "fall" for d in order[:12])
        raise MeasureError(f"HI switched {len(order)} times ({shown}{' ...' if len(order) > 12 else ''}), "
                           "expected rise, fall, rise, fall, rise")
    sets = times[dirs > 0]
    if not (sets[0] < schedule["hold"] and schedule["alternate"] < sets[1] < schedule["drift"] < sets[2]):
        raise MeasureError(f"HI set at {sets} s, outside the ramps of the schedule {schedule}")
    return sets


def mean_before(t, v, when, span=MEAN_S):
    """The mean of v over the span before `when`."""
    if when - span < t[0] or when > t[-1]:
        raise MeasureError(f"mean_before: {when - span:.4g} to {when:.4g} s lies outside the run")
    inside = t[(t > when - span) & (t < when)]
    grid = np.concatenate([[when - span], inside, [when]])
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / span)


def swing(t, v, start, stop):
    """Peak-to-peak of v between start and stop."""
    part = v[(t >= start) & (t <= stop)]
    if part.size < 10:
        raise MeasureError(f"swing: fewer than 10 samples between {start:.4g} and {stop:.4g} s")
    return float(np.ptp(part))


def figures(t, waves, schedule):
    """Swing of the alternation on VCTRL and on the filtered input (mV), the shift it gives the
    set level (mV) and the delay from VCTRL passing the set level on the drift to HI setting (ns)."""
    sets = hi_sets(t, waves["hi"], schedule["vdd"], schedule)
    plain = mean_before(t, waves["vctrl"], sets[0])
    alternating = mean_before(t, waves["vctrl"], sets[1])
    passing = crossings(t, waves["vctrl"], plain, "rise")
    passing = passing[passing > schedule["drift"]]
    if passing.size == 0 or passing[0] > sets[2]:
        raise MeasureError(f"VCTRL does not pass the set level {plain:.4f} V on the drift before HI sets")
    hold = (schedule["alternate"] - HOLD_S, schedule["alternate"])
    return {
        "ab_vctrl_mv": 1e3 * swing(t, waves["vctrl"], *hold),
        "ab_vf_mv": 1e3 * swing(t, waves["vf"], *hold),
        "ab_shift_mv": 1e3 * (alternating - plain),
        "drift_delay_ns": 1e9 * (sets[2] - passing[0]),
    }, plain


def main():
    run, log = signoff_run()
    schedule = parse_schedule(log)
    t, waves = read_wrdata(run / "vwin_filter.txt", NAMES, singlescale=True)
    check_end(t, schedule["tend"])

    # read the figures
    out, plain = figures(t, waves, schedule)
    print(f"vwin_filter: HI sets at VCTRL {plain:.4f} V without the alternation (VREFH {np.median(waves['vrefh']):.4f} V)")
    for name, value in out.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as err:
        sys.exit(f"vwin_filter_post: {err}")
