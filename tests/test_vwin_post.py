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
T_TURN = 40e-6
T_END = 80e-6
T = np.linspace(0.0, T_END, 16001)
GOOD = "vwin schedule: vdd 1.2 tturn 4E-05 tend 8E-05"


def ramp(t=T):
    """VCTRL from 0.52 V up to 0.80 V at the turn and back: 7 mV/us each way."""
    low, high = 0.52, 0.80
    up = low + (high - low) * t / T_TURN
    down = high - (high - low) * (t - T_TURN) / (T_END - T_TURN)
    return np.where(t <= T_TURN, up, down)


def flag(vctrl, set_level, clear_level, above, t=T, edge=20e-9):
    """A flag that sets where VCTRL passes set_level and clears where it passes clear_level, with
    linear 20 ns edges. above: HI (sets rising, clears falling); else LO (sets falling)."""
    on = not above
    state = np.zeros(t.size)
    for k, v in enumerate(vctrl):
        if above:
            on = v > clear_level if on else v >= set_level
        else:
            on = v < clear_level if on else v <= set_level
        state[k] = VDD if on else 0.0
    kernel = int(round(edge / (t[1] - t[0])))
    padded = np.concatenate([np.full(kernel, state[0]), state, np.full(kernel, state[-1])])
    return np.convolve(padded, np.ones(kernel) / kernel, mode="same")[kernel:-kernel]


def waves(hi_set=0.730, hi_clear=0.7175, lo_set=0.589, lo_clear=0.610):
    v = ramp()
    return {
        "vctrl": v,
        "hi": flag(v, hi_set, hi_clear, above=True),
        "lo": flag(v, lo_set, lo_clear, above=False),
        "vrefh": np.full(T.size, VREFH + 0.001),
        "vrefl": np.full(T.size, VREFL - 0.001),
        "vrefh_nom": np.full(T.size, VREFH),
        "vrefl_nom": np.full(T.size, VREFL),
    }


# ---- schedule and log

def test_schedule_known():
    print("schedule: one good line")
    s = vwin_post.parse_schedule("Circuit: vwin\n" + GOOD + "\nNo. of Data Rows : 3\n")
    assert s == {"vdd": 1.2, "tturn": 4e-5, "tend": 8e-5}


@pytest.mark.parametrize("log", [
    "",
    GOOD + "\n" + GOOD,
    GOOD.replace("4E-05", "x"),
    GOOD.replace(" tend 8E-05", ""),
    GOOD.replace("tturn 4E-05", "tturn 9E-05"),
    GOOD.replace("tturn", "tturnx"),
    GOOD.replace("1.2", "nan"),
])
def test_schedule_garbled(log):
    print("schedule: garbled line refused")
    with pytest.raises(MeasureError):
        vwin_post.parse_schedule(log)


def test_log_failures():
    print("log: a step that failed, an abort and an ignored initial condition refused")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2.4e-05", "tran simulation(s) aborted",
                 "Warning : IC on non-existent node - zz, ignored"):
        with pytest.raises(MeasureError):
            vwin_post.check_log("Circuit: vwin\n" + line + "\n")


def test_start_and_end_state():
    print("state: HI low and LO high below the window; either flag wrong refused")
    w = waves()
    vwin_post.check_state(w, VDD, 0, "at t = 0")
    vwin_post.check_state(w, VDD, -1, "at the end")
    with pytest.raises(MeasureError):
        vwin_post.check_state(dict(w, hi=np.full(T.size, VDD)), VDD, 0, "at t = 0")
    with pytest.raises(MeasureError):
        vwin_post.check_state(dict(w, lo=np.zeros(T.size)), VDD, -1, "at the end")


# ---- trips and figures

def test_known_trips_and_figures():
    print("figures: known trips, 5 and -8 mV errors, 12.5 and 21 mV hysteresis")
    levels = vwin_post.trips(T, waves(), VDD, T_TURN)
    assert levels["hi_set"] == pytest.approx(0.730, abs=1e-4)
    assert levels["hi_clear"] == pytest.approx(0.7175, abs=1e-4)
    assert levels["lo_set"] == pytest.approx(0.589, abs=1e-4)
    assert levels["lo_clear"] == pytest.approx(0.610, abs=1e-4)
    f = vwin_post.figures(levels, VREFH, VREFL)
    assert f["hi_set_mv"] == pytest.approx(5.0, abs=0.1)
    assert f["hi_clear_mv"] == pytest.approx(-7.5, abs=0.1)
    assert f["lo_set_mv"] == pytest.approx(-8.0, abs=0.1)
    assert f["lo_clear_mv"] == pytest.approx(13.0, abs=0.1)
    assert f["hi_hyst_mv"] == pytest.approx(12.5, abs=0.1)
    assert f["lo_hyst_mv"] == pytest.approx(21.0, abs=0.1)
    assert f["trip_err_mv"] == pytest.approx(8.0, abs=0.1)


def test_worst_error_in_both_orders():
    print("figures: the worst trip error is HI's in one case and LO's in the other")
    hi_worse = vwin_post.figures(vwin_post.trips(T, waves(hi_set=0.737, lo_set=0.594), VDD, T_TURN),
                                 VREFH, VREFL)
    lo_worse = vwin_post.figures(vwin_post.trips(T, waves(hi_set=0.728, lo_set=0.585), VDD, T_TURN),
                                 VREFH, VREFL)
    assert hi_worse["trip_err_mv"] == pytest.approx(12.0, abs=0.1)
    assert lo_worse["trip_err_mv"] == pytest.approx(12.0, abs=0.1)
    assert hi_worse["hi_set_mv"] == pytest.approx(12.0, abs=0.1)
    assert lo_worse["lo_set_mv"] == pytest.approx(-12.0, abs=0.1)


def test_a_late_trip_counts_as_much_as_an_early_one():
    print("figures: HI 9 mV early and LO 9 mV early both give 9 mV")
    early = vwin_post.figures(vwin_post.trips(T, waves(hi_set=0.716, hi_clear=0.706, lo_set=0.606,
                                                       lo_clear=0.616), VDD, T_TURN), VREFH, VREFL)
    assert early["hi_set_mv"] == pytest.approx(-9.0, abs=0.1)
    assert early["lo_set_mv"] == pytest.approx(9.0, abs=0.1)
    assert early["trip_err_mv"] == pytest.approx(9.0, abs=0.1)


def test_swapped_flags_are_refused():
    print("trips: HI and LO swapped, or a flag of the wrong sense, refused")
    w = waves()
    with pytest.raises(MeasureError):
        vwin_post.trips(T, dict(w, hi=w["lo"], lo=w["hi"]), VDD, T_TURN)
    with pytest.raises(MeasureError):
        vwin_post.trips(T, dict(w, hi=VDD - w["hi"]), VDD, T_TURN)


@pytest.mark.parametrize("name", ["hi", "lo"])
def test_a_flag_that_never_switches_is_refused(name):
    print(f"trips: {name} stuck refused")
    w = waves()
    stuck = np.zeros(T.size) if name == "hi" else np.full(T.size, VDD)
    with pytest.raises(MeasureError):
        vwin_post.trips(T, dict(w, **{name: stuck}), VDD, T_TURN)


def test_a_chattering_flag_is_refused():
    print("trips: a second HI pulse on the way up refused")
    w = waves()
    hi = w["hi"].copy()
    hi[(T > 10e-6) & (T < 10.5e-6)] = VDD
    with pytest.raises(MeasureError):
        vwin_post.trips(T, dict(w, hi=hi), VDD, T_TURN)


def test_bad_references_and_levels_are_refused():
    print("figures: references out of order, NaN or a missing level refused")
    levels = vwin_post.trips(T, waves(), VDD, T_TURN)
    with pytest.raises(MeasureError):
        vwin_post.figures(levels, VREFL, VREFH)
    with pytest.raises(MeasureError):
        vwin_post.figures(levels, float("nan"), VREFL)
    with pytest.raises(MeasureError):
        vwin_post.figures({k: v for k, v in levels.items() if k != "lo_set"}, VREFH, VREFL)


def test_steady_reference():
    print("references: a steady one read, a moving one refused")
    assert vwin_post.steady(T, np.full(T.size, 0.725), "vrefh") == pytest.approx(0.725)
    with pytest.raises(MeasureError):
        vwin_post.steady(T, 0.725 + 0.02 * T / T_END, "vrefh")


# ---- the whole script

def write_run(folder, w, log=GOOD):
    rows = np.column_stack([T] + [w[n] for n in vwin_post.NAMES])
    np.savetxt(folder / "vwin_waves.txt", rows, fmt="%.12e")
    (folder / "run.log").write_text("Circuit: vwin\n" + log + "\nNo. of Data Rows : 16001\n")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("main: a good run prints every figure")
    write_run(tmp_path, waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vwin_post.main()
    out = capsys.readouterr().out
    for line in ("trip_err_mv = 8.0", "hi_hyst_mv = 12.5", "lo_hyst_mv = 21.0", "ladder_h_mv = 1.000",
                 "ladder_l_mv = -1.000"):
        assert line in out, line


def test_main_refuses_missing_or_short_input(tmp_path, monkeypatch):
    print("main: no folder, no waves, a short run, a garbled waves file refused")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        vwin_post.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(GOOD + "\n")
    with pytest.raises(MeasureError):
        vwin_post.main()
    write_run(tmp_path, waves(), log=GOOD.replace("8E-05", "9E-05"))
    with pytest.raises(MeasureError):
        vwin_post.main()
    write_run(tmp_path, waves())
    text = (tmp_path / "vwin_waves.txt").read_text().splitlines()
    text[100] = text[100].rsplit(" ", 1)[0]
    (tmp_path / "vwin_waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        vwin_post.main()
