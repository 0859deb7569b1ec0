"""Line enable bench figures"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from div2_post import HYST_SHARE, runt_pulses  # noqa: E402
from model.measure import MeasureError, crossings, read_wrdata, schedule_line, schedule_values  # noqa: E402
from model.spicerun import check_end, signoff_run  # noqa: E402

NAMES = ["clk", "line_en", "launch", "tap0", "vctrl", "prev"]
SCHEDULE = ["vdd", "tp", "toff", "ton", "tend"]
CLEAN_EDGES = 8         # TAP0 periods after the restart that must each be a whole period
PERIOD_SHARE = 0.1      # a TAP0 period further than this share from Tp is not clean
PRESET_TOL = 2e-3       # VCTRL on PREV at t = 0 (V)


def parse_schedule(log):
    """The deck's 'line_en schedule:' line as a dict of floats (volts and seconds)."""
    head = "line_en schedule:"
    schedule = schedule_values(schedule_line(log, head), head, SCHEDULE)
    if not schedule["toff"] < schedule["ton"] < schedule["tend"]:
        raise MeasureError("line_en schedule: toff, ton and tend out of order")
    return schedule


def check_start(waves, vdd):
    """LINE_EN high and VCTRL on its preset at t = 0."""
    if waves["line_en"][0] < 0.9 * vdd:
        raise MeasureError(f"LINE_EN {waves['line_en'][0]:.3f} V at t = 0, not high")
    if abs(waves["vctrl"][0] - waves["prev"][0]) > PRESET_TOL:
        raise MeasureError(f"VCTRL {waves['vctrl'][0]:.4f} V at t = 0 is not on PREV {waves['prev'][0]:.4f} V")


def _edges(t, v, vdd):
    return crossings(t, v, vdd / 2, "both", hyst=HYST_SHARE * vdd)


def _rises(t, clk, vdd):
    return crossings(t, clk, vdd / 2, "rise", hyst=HYST_SHARE * vdd)


def _retime(rises, after):
    """The first reference rise after `after`: the edge that re-times LINE_EN."""
    later = rises[rises > after]
    if later.size == 0:
        raise MeasureError(f"no reference rise after {after * 1e9:.3f} ns")
    return float(later[0])


def stop_cycles(t, waves, vdd, tp, toff, ton):
    """Reference edges after the one that re-times LINE_EN's fall, up to the one that started the last
    LAUNCH edge before the restart; the line must then stand still until LINE_EN rises."""
    rises = _rises(t, waves["clk"], vdd)
    retime = _retime(rises, toff)
    times = _edges(t, waves["launch"], vdd)[0]
    before = times[(times > toff) & (times < ton)]
    if before.size == 0:
        return 0
    last = float(before[-1])
    if last > ton - tp:
        raise MeasureError(f"LAUNCH still switches at {last * 1e9:.3f} ns, a period before LINE_EN rises")
    return int(np.count_nonzero((rises > retime) & (rises < last)))


def restart_cycles(t, waves, vdd, tp, ton):
    """Reference edges after the one that re-times LINE_EN's rise, up to the one that starts the first
    LAUNCH edge after it."""
    rises = _rises(t, waves["clk"], vdd)
    retime = _retime(rises, ton)
    times = _edges(t, waves["launch"], vdd)[0]
    after = times[times > ton]
    if after.size == 0:
        raise MeasureError("LAUNCH does not restart after LINE_EN rises")
    return int(np.count_nonzero((rises > retime) & (rises < float(after[0]))))


def restart_runts(t, waves, vdd, tp, ton):
    """TAP0 after the restart: CLEAN_EDGES periods, each within PERIOD_SHARE of Tp and in turn rising
    and falling, and no runt on LAUNCH or TAP0 anywhere in the run; the count of what is not."""
    times, dirs = _edges(t, waves["tap0"], vdd)
    sel = times > ton
    times, dirs = times[sel], dirs[sel]
    if times.size < CLEAN_EDGES + 1:
        raise MeasureError(f"TAP0 has {times.size} edges after the restart, need {CLEAN_EDGES + 1}")
    periods = np.diff(times[:CLEAN_EDGES + 1])
    bad = int(np.count_nonzero(np.abs(periods - tp) > PERIOD_SHARE * tp))
    bad += int(np.count_nonzero(dirs[1:CLEAN_EDGES + 1] == dirs[:CLEAN_EDGES]))
    for name in ("launch", "tap0"):
        bad += runt_pulses(t, waves[name], vdd, tp)
    return bad


def main():
    run, log = signoff_run()
    s = parse_schedule(log)
    vdd, tp = s["vdd"], s["tp"]
    t, waves = read_wrdata(run / "line_en_waves.txt", NAMES, singlescale=True)
    check_start(waves, vdd)
    check_end(t, s["tend"])
    print(f"stop_cycles = {stop_cycles(t, waves, vdd, tp, s['toff'], s['ton'])}")
    print(f"restart_cycles = {restart_cycles(t, waves, vdd, tp, s['ton'])}")
    print(f"runt_edges = {restart_runts(t, waves, vdd, tp, s['ton'])}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as err:
        sys.exit(f"line_en_post: {err}")
