"""Tests of the window comparator figures (benches/vwin_post.py)"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import vwin_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDD = 1.2
VREFH = 0.725
VREFL = 0.597
LOW, HIGH = 0.557, 0.765
STEP = 0.2e-3
SWEEP = "vwin sweep: vdd 1.2 low 0.557 high 0.765"
RAMP = "vwin ramp: vdd 1.2 rate 7000 tturn 4E-05 tend 8E-05"
T_TURN, T_END = 40e-6, 80e-6


def switch(vctrl, set_level, clear_level, above, state):
    """A flag that follows VCTRL sample by sample: it sets where VCTRL passes set_level and clears
    where it passes clear_level. above: HI (sets rising); else LO (sets falling). state: at the start."""
    out = np.zeros(vctrl.size)
    for k, v in enumerate(vctrl):
        if above:
            state = v > clear_level if state else v >= set_level
        else:
            state = v < clear_level if state else v <= set_level
        out[k] = VDD if state else 0.0
    return out


def refs(n):
    return {"vrefh": np.full(n, VREFH + 0.001), "vrefl": np.full(n, VREFL - 0.001),
            "vrefh_nom": np.full(n, VREFH), "vrefl_nom": np.full(n, VREFL)}


def sweeps(hi_set=0.730, hi_clear=0.7175, lo_set=0.589, lo_clear=0.610):
    """The two DC sweeps as (scale, waves): up from LOW to HIGH, down by VDN from 0 to HIGH - LOW."""
    xu = np.arange(LOW, HIGH + STEP / 2, STEP)
    xd = np.arange(0.0, HIGH - LOW + STEP / 2, STEP)
    vu, vd = xu.copy(), HIGH - xd
    up = dict(vctrl=vu, hi=switch(vu, hi_set, hi_clear, True, False),
              lo=switch(vu, lo_set, lo_clear, False, True), **refs(xu.size))
    down = dict(vctrl=vd, hi=switch(vd, hi_set, hi_clear, True, True),
                lo=switch(vd, lo_set, lo_clear, False, False), **refs(xd.size))
    return (xu, up), (xd, down)


def ramp(hi_set=0.730, hi_clear=0.7175, lo_set=0.589, lo_clear=0.610, t=np.linspace(0.0, T_END, 16001)):
    """The transient ramp: 0.52 V up to 0.80 V at the turn and back, 7 mV/us each way."""
    v = np.where(t <= T_TURN, 0.52 + 0.28 * t / T_TURN, 0.80 - 0.28 * (t - T_TURN) / (T_END - T_TURN))
    return t, dict(vctrl=v, hi=switch(v, hi_set, hi_clear, True, False),
                   lo=switch(v, lo_set, lo_clear, False, True), **refs(t.size))


def sweep_trips(**levels):
    return vwin_post.trips(*sweeps(**levels), VDD)


# ---- schedule and log

def test_schedules_known():
    print("schedule: one good sweep line and one good ramp line")
    kind, s = vwin_post.parse_schedule("Circuit: vwin\n" + SWEEP + "\nNo. of Data Rows : 3\n")
    assert kind == "sweep" and s == {"vdd": 1.2, "low": 0.557, "high": 0.765}
    kind, s = vwin_post.parse_schedule(RAMP)
    assert kind == "ramp" and s == {"vdd": 1.2, "rate": 7000.0, "tturn": 4e-5, "tend": 8e-5}


@pytest.mark.parametrize("log", [
    "",
    SWEEP + "\n" + SWEEP,
    SWEEP + "\n" + RAMP,
    SWEEP.replace("0.557", "x"),
    SWEEP.replace(" high 0.765", ""),
    SWEEP.replace("high 0.765", "high 0.5"),
    SWEEP.replace("low", "lowx"),
    SWEEP.replace("1.2", "nan"),
    RAMP.replace("tturn 4E-05", "tturn 9E-05"),
    RAMP.replace("rate 7000", "rate -7000"),
])
def test_schedule_garbled(log):
    print("schedule: garbled line refused")
    with pytest.raises(MeasureError):
        vwin_post.parse_schedule(log)


def test_log_failures():
    print("log: a step that failed, an abort and an ignored initial condition refused")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2.4e-05", "dc simulation(s) aborted",
                 "Warning : IC on non-existent node - zz, ignored"):
        with pytest.raises(MeasureError):
            vwin_post.check_log("Circuit: vwin\n" + line + "\n")


def test_states_at_the_ends():
    print("state: HI low and LO high below the window, the other way above; a wrong flag refused")
    (_, up), (_, down) = sweeps()
    vwin_post.check_state(up, VDD, 0, False, "where VCTRL starts")
    vwin_post.check_state(up, VDD, -1, True, "at the top")
    with pytest.raises(MeasureError):
        vwin_post.check_state(dict(up, hi=np.full(up["hi"].size, VDD)), VDD, 0, False, "where VCTRL starts")
    with pytest.raises(MeasureError):
        vwin_post.check_state(dict(down, lo=np.zeros(down["lo"].size)), VDD, -1, False, "where VCTRL ends")


def test_sweep_ends():
    print("ends: a sweep that stops 5 mV short refused")
    (_, up), (_, down) = sweeps()
    vwin_post.check_ends(up, LOW, HIGH, "up sweep")
    vwin_post.check_ends(down, HIGH, LOW, "down sweep")
    with pytest.raises(MeasureError):
        vwin_post.check_ends(dict(up, vctrl=up["vctrl"] - 0.005), LOW, HIGH, "up sweep")
    with pytest.raises(MeasureError):
        vwin_post.check_ends(up, HIGH, LOW, "down sweep")


# ---- trips and figures

def test_known_trips_and_figures_from_sweeps():
    print("figures: known trips from two sweeps, 5 and -8 mV errors, 12.5 and 21 mV hysteresis")
    levels = sweep_trips()
    for name, level in (("hi_set", 0.730), ("hi_clear", 0.7175), ("lo_set", 0.589), ("lo_clear", 0.610)):
        assert levels[name] == pytest.approx(level, abs=0.15e-3), name
    f = vwin_post.figures(levels, VREFH, VREFL)
    assert f["hi_set_mv"] == pytest.approx(5.0, abs=0.15)
    assert f["hi_clear_mv"] == pytest.approx(-7.5, abs=0.15)
    assert f["lo_set_mv"] == pytest.approx(-8.0, abs=0.15)
    assert f["lo_clear_mv"] == pytest.approx(13.0, abs=0.15)
    assert f["hi_hyst_mv"] == pytest.approx(12.5, abs=0.3)
    assert f["lo_hyst_mv"] == pytest.approx(21.0, abs=0.3)
    assert f["trip_err_mv"] == pytest.approx(8.0, abs=0.15)


def test_known_trips_from_a_ramp():
    print("figures: the same trips from a transient ramp split at its turn")
    t, waves = ramp()
    levels = vwin_post.trips(*vwin_post.split_ramp(t, waves, T_TURN), VDD)
    f = vwin_post.figures(levels, VREFH, VREFL)
    assert f["hi_set_mv"] == pytest.approx(5.0, abs=0.1)
    assert f["lo_set_mv"] == pytest.approx(-8.0, abs=0.1)
    assert f["hi_hyst_mv"] == pytest.approx(12.5, abs=0.2)
    assert f["lo_hyst_mv"] == pytest.approx(21.0, abs=0.2)
    with pytest.raises(MeasureError):
        vwin_post.split_ramp(t, waves, T_END)


def test_worst_error_in_both_orders():
    print("figures: the worst trip error is HI's in one case and LO's in the other")
    hi_worse = vwin_post.figures(sweep_trips(hi_set=0.737, lo_set=0.594), VREFH, VREFL)
    lo_worse = vwin_post.figures(sweep_trips(hi_set=0.728, lo_set=0.585), VREFH, VREFL)
    assert hi_worse["trip_err_mv"] == pytest.approx(12.0, abs=0.15)
    assert lo_worse["trip_err_mv"] == pytest.approx(12.0, abs=0.15)
    assert hi_worse["hi_set_mv"] == pytest.approx(12.0, abs=0.15)
    assert lo_worse["lo_set_mv"] == pytest.approx(-12.0, abs=0.15)


def test_an_early_trip_counts_as_much_as_a_late_one():
    print("figures: HI and LO each 9 mV early give 9 mV")
    early = vwin_post.figures(sweep_trips(hi_set=0.716, hi_clear=0.706, lo_set=0.606, lo_clear=0.616),
                              VREFH, VREFL)
    assert early["hi_set_mv"] == pytest.approx(-9.0, abs=0.15)
    assert early["lo_set_mv"] == pytest.approx(9.0, abs=0.15)
    assert early["trip_err_mv"] == pytest.approx(9.0, abs=0.15)


def test_swapped_flags_and_sweeps_are_refused():
    print("trips: HI and LO swapped, a flag of the wrong sense, the sweeps swapped, refused")
    (xu, up), (xd, down) = sweeps()
    with pytest.raises(MeasureError):
        vwin_post.trips((xu, dict(up, hi=up["lo"], lo=up["hi"])), (xd, down), VDD)
    with pytest.raises(MeasureError):
        vwin_post.trips((xu, dict(up, hi=VDD - up["hi"])), (xd, down), VDD)
    with pytest.raises(MeasureError):
        vwin_post.trips((xd, down), (xu, up), VDD)


@pytest.mark.parametrize("name", ["hi", "lo"])
def test_a_flag_that_never_switches_is_refused(name):
    print(f"trips: {name} stuck refused")
    (xu, up), down = sweeps()
    stuck = np.zeros(xu.size) if name == "hi" else np.full(xu.size, VDD)
    with pytest.raises(MeasureError):
        vwin_post.trips((xu, dict(up, **{name: stuck})), down, VDD)


def test_a_chattering_flag_is_refused():
    print("trips: a second HI pulse on the way up refused")
    (xu, up), down = sweeps()
    hi = up["hi"].copy()
    hi[(xu > 0.600) & (xu < 0.602)] = VDD
    with pytest.raises(MeasureError):
        vwin_post.trips((xu, dict(up, hi=hi)), down, VDD)


def test_bad_references_and_levels_are_refused():
    print("figures: references out of order, NaN or a missing level refused")
    levels = sweep_trips()
    with pytest.raises(MeasureError):
        vwin_post.figures(levels, VREFL, VREFH)
    with pytest.raises(MeasureError):
        vwin_post.figures(levels, float("nan"), VREFL)
    with pytest.raises(MeasureError):
        vwin_post.figures({k: v for k, v in levels.items() if k != "lo_set"}, VREFH, VREFL)


def test_steady_reference():
    print("references: a steady one read, a moving one refused")
    assert vwin_post.steady([np.full(50, 0.725), np.full(50, 0.7251)], "vrefh") == pytest.approx(0.725, abs=1e-4)
    with pytest.raises(MeasureError):
        vwin_post.steady([np.full(50, 0.725), np.full(50, 0.735)], "vrefh")


# ---- the whole script

def write(path, scale, waves):
    rows = np.column_stack([scale] + [waves[n] for n in vwin_post.NAMES])
    np.savetxt(path, rows, fmt="%.12e")


def write_sweeps(folder, log=SWEEP, **levels):
    (xu, up), (xd, down) = sweeps(**levels)
    write(folder / "vwin_up.txt", xu, up)
    write(folder / "vwin_down.txt", xd, down)
    (folder / "run.log").write_text("Circuit: vwin\n" + log + "\nNo. of Data Rows : 1041\n")


def printed(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("main: a good sweep run and a good ramp run print every figure")
    write_sweeps(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vwin_post.main()
    figures = printed(capsys.readouterr().out)
    expected = {"trip_err_mv": 8.0, "hi_hyst_mv": 12.5, "lo_hyst_mv": 21.0, "ladder_h_mv": 1.0,
                "ladder_l_mv": -1.0, "hi_set_mv": 5.0, "lo_set_mv": -8.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.3), name
    t, waves = ramp()
    write(tmp_path / "vwin_ramp.txt", t, waves)
    (tmp_path / "run.log").write_text(RAMP + "\n")
    vwin_post.main()
    assert printed(capsys.readouterr().out)["trip_err_mv"] == pytest.approx(8.0, abs=0.1)


def test_main_refuses_missing_short_or_garbled_input(tmp_path, monkeypatch):
    print("main: no folder, no down sweep, a short sweep, a short ramp, a garbled file refused")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        vwin_post.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweeps(tmp_path)
    (tmp_path / "vwin_down.txt").unlink()
    with pytest.raises(MeasureError):
        vwin_post.main()
    write_sweeps(tmp_path, log=SWEEP.replace("high 0.765", "high 0.775"))
    with pytest.raises(MeasureError):
        vwin_post.main()
    t, waves = ramp()
    write(tmp_path / "vwin_ramp.txt", t, waves)
    (tmp_path / "run.log").write_text(RAMP.replace("8E-05", "9E-05") + "\n")
    with pytest.raises(MeasureError):
        vwin_post.main()
    write_sweeps(tmp_path)
    text = (tmp_path / "vwin_up.txt").read_text().splitlines()
    text[100] = text[100].rsplit(" ", 1)[0]
    (tmp_path / "vwin_up.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        vwin_post.main()


def test_load_checks_the_start_and_the_top(tmp_path):
    print("load: HI high where VCTRL starts, or LO still high at the top, refused")
    (xu, up), (xd, down) = sweeps()
    schedule = {"vdd": VDD, "low": LOW, "high": HIGH}
    for name, index, value in (("hi", 0, VDD), ("lo", -1, VDD)):
        bad = dict(up, **{name: up[name].copy()})
        bad[name][index] = value
        write(tmp_path / "vwin_up.txt", xu, bad)
        write(tmp_path / "vwin_down.txt", xd, down)
        with pytest.raises(MeasureError):
            vwin_post.load(tmp_path, "sweep", schedule)
    write(tmp_path / "vwin_up.txt", xu, up)
    vwin_post.load(tmp_path, "sweep", schedule)
