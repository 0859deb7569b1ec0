"""div2 bench figures"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, crossings, read_wrdata, schedule_line, schedule_values  # noqa: E402
from model.spicerun import check_end, check_log, signoff_run  # noqa: E402,F401

NAMES = ["clk", "rst_n", "q", "qb", "qn", "clk_logic", "clk_logicb", "qn_logic"]
SCHEDULE = ["vdd", "tp", "trel1", "tast2", "trel2", "tstop1", "tstop2", "tend"]

RUNT_SHARE = 0.8        # a pulse shorter than this share of its nominal half period is a runt
GLITCH_SHARE = 0.25     # an excursion past this share of the supply that turns back is a runt
PRESET_SHARE = 0.1      # reset state at t = 0: every low node within this share of VSS
HYST_SHARE = 0.02       # half-width of every crossing band, against numerical ripple


# ---- run log

def parse_schedule(log):
    """The deck's 'div2 schedule:' line as a dict of floats (volts and seconds)."""
    head = "div2 schedule:"
    schedule = schedule_values(schedule_line(log, head), head, SCHEDULE)
    order = [schedule[k] for k in ("trel1", "tast2", "trel2", "tstop1", "tstop2", "tend")]
    if any(b <= a for a, b in zip(order, order[1:])):
        raise MeasureError(f"div2 schedule: times out of order {order}")
    return schedule


def check_start(waves, vdd):
    """Every divider output in its reset state at t = 0 (Q, QN, CLK_LOGIC low, QB high)."""
    limit = PRESET_SHARE * vdd
    low = ["rst_n", "q", "qn", "clk_logic", "qn_logic"]
    high = ["qb", "clk_logicb"]
    bad = [f"{n} {waves[n][0]:.3f} V" for n in low if waves[n][0] > limit]
    bad += [f"{n} {waves[n][0]:.3f} V" for n in high if waves[n][0] < vdd - limit]
    if bad:
        raise MeasureError("not in reset at t = 0: " + ", ".join(bad))


# ---- figures

def _window(t, v, start, stop):
    m = (t >= start) & (t <= stop)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds fewer than 2 samples")
    return t[m], v[m]


def swing_mv(t, waves, windows):
    """Largest peak-to-peak swing of any trace inside any window, in mV."""
    if not waves or not windows:
        raise MeasureError("swing_mv: no traces or no windows")
    worst = 0.0
    for v in waves.values():
        if len(v) != len(t):
            raise MeasureError(f"swing_mv: {len(v)} values for {len(t)} times")
        for start, stop in windows:
            _, part = _window(t, v, start, stop)
            worst = max(worst, float(np.ptp(part)))
    return 1e3 * worst


def runt_pulses(t, v, vdd, half_period):
    """Pulses between mid-supply crossings shorter than RUNT_SHARE of the nominal half period,
    and excursions that pass GLITCH_SHARE of the supply and turn back before mid-supply."""
    if half_period <= 0 or vdd <= 0:
        raise MeasureError("runt_pulses: vdd and half_period must be > 0")
    hyst = HYST_SHARE * vdd
    mid, _ = crossings(t, v, vdd / 2, "both", hyst=hyst)
    widths = np.diff(mid)
    short = int(np.count_nonzero(widths < RUNT_SHARE * half_period))

    # count turned-back excursions from each rail
    glitches = 0
    for level, leave in ((GLITCH_SHARE * vdd, 1), ((1 - GLITCH_SHARE) * vdd, -1)):
        times, dirs = crossings(t, v, level, "both", hyst=hyst)
        for k in range(len(times) - 1):
            if dirs[k] == leave and dirs[k + 1] == -leave:
                if not np.any((mid > times[k]) & (mid < times[k + 1])):
                    glitches += 1
    return short + glitches


def edge_count(t, v, vdd):
    return len(crossings(t, v, vdd / 2, "both", hyst=HYST_SHARE * vdd)[0])


def rising_count(t, v, vdd):
    return len(crossings(t, v, vdd / 2, "rise", hyst=HYST_SHARE * vdd))


def runt_edges(t, waves, vdd, tp, windows):
    """Runt pulses on Q, QB and CLK_LOGIC inside each window, plus every edge missing or extra:
    Q and QB toggle once on each CLK rise, CLK_LOGIC once on each Q rise."""
    missing_names = [n for n in ("clk", "q", "qb", "clk_logic") if n not in waves]
    if missing_names or not windows:
        raise MeasureError(f"runt_edges: no windows or no trace for {missing_names}")
    total = 0
    details = []
    for start, stop in windows:
        tc, clk = _window(t, waves["clk"], start, stop)
        clock_rises = rising_count(tc, clk, vdd)
        _, q = _window(t, waves["q"], start, stop)
        q_rises = rising_count(tc, q, vdd)
        for name, half_period, expected in (("q", tp, clock_rises), ("qb", tp, clock_rises),
                                            ("clk_logic", 2 * tp, q_rises)):
            _, v = _window(t, waves[name], start, stop)
            runts = runt_pulses(tc, v, vdd, half_period)
            missing = abs(edge_count(tc, v, vdd) - expected)
            total += runts + missing
            details.append((start, name, runts, missing))
    return total, details


def main():
    run, log = signoff_run()
    schedule = parse_schedule(log)
    vdd, tp = schedule["vdd"], schedule["tp"]
    t, waves = read_wrdata(run / "div2_waves.txt", NAMES, singlescale=True)
    check_start(waves, vdd)
    check_end(t, schedule["tend"])

    # measure the reset swing from t = 0 and from two periods after the second assertion
    reset_windows = [(0.0, schedule["trel1"]), (schedule["tast2"] + 2 * tp, schedule["trel2"])]
    for name in ("q", "qn", "clk_logic", "qn_logic"):
        print(f"div2: {name} swings {swing_mv(t, {name: waves[name]}, reset_windows):.1f} mV in reset")
    print(f"reset_swing_mv = {swing_mv(t, {n: waves[n] for n in ('q', 'qn', 'clk_logic', 'qn_logic')}, reset_windows):.2f}")

    # note the first Q pulse after each release, which is asynchronous to CLK
    for release in (schedule["trel1"], schedule["trel2"]):
        tq, q = _window(t, waves["q"], release, release + 4 * tp)
        edges = crossings(tq, q, vdd / 2, "both", hyst=HYST_SHARE * vdd)[0]
        if len(edges) < 2:
            print(f"div2: no complete Q pulse within 4 Tp of the release at {release * 1e9:.2f} ns")
        else:
            print(f"div2: first Q pulse after the release at {release * 1e9:.2f} ns is "
                  f"{(edges[1] - edges[0]) * 1e9:.3f} ns (Tp {tp * 1e9:.3f} ns)")

    # count runts from a period into each stop to a period after the next stop begins
    stop_windows = [(schedule["tstop1"] + tp, schedule["tstop2"] + tp),
                    (schedule["tstop2"] + tp, schedule["tend"])]
    total, details = runt_edges(t, waves, vdd, tp, stop_windows)
    for start, name, runts, missing in details:
        print(f"div2: window from {start * 1e9:.2f} ns, {name}: {runts} runts, {missing} edges missing or extra")
    print(f"runt_edges = {total}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as err:
        sys.exit(f"div2_post: {err}")
