"""Tests of the div2 bench figures (benches/div2_post.py): known answers, both orders, bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import div2_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDD = 1.2
TP = 2.5e-9
EDGE = 20e-12
T = np.arange(0, 60e-9, 5e-12)


def from_edges(edges, high_first=False, t=T):
    """A rail-to-rail trace that toggles at the given times with linear 20 ps edges."""
    level = np.full(t.size, VDD if high_first else 0.0)
    state = high_first
    for e in sorted(edges):
        ramp = np.clip((t - e) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(t >= e - EDGE / 2, VDD * (1 - ramp) if state else VDD * ramp, level)
        state = not state
    return level


def bump(height, center, width=200e-12, base=0.0, t=T):
    """A triangular excursion of the given height (V, signed) on a flat base."""
    return base + height * np.clip(1 - np.abs(t - center) / (width / 2), 0.0, None)


# ---- schedule and log

GOOD = "div2 schedule: vdd 1.2 tp 2.5E-09 trel1 2.1225E-08 tast2 4.21E-08 trel2 6.585E-08 " \
       "tstop1 9.185E-08 tstop2 1.01331E-05 tend 2.01806E-05"


def test_schedule_known():
    print("schedule: one good line")
    s = div2_post.parse_schedule("Circuit: div2\n" + GOOD + "\nNo. of Data Rows : 3\n")
    assert s["tp"] == pytest.approx(2.5e-9, rel=1e-12)
    assert s["tend"] == pytest.approx(2.01806e-5, rel=1e-12)
    assert s["vdd"] == 1.2


@pytest.mark.parametrize("log", [
    "",
    GOOD + "\n" + GOOD,
    GOOD.replace("2.5E-09", "x"),
    GOOD.replace(" tend 2.01806E-05", ""),
    GOOD.replace("tstop2 1.01331E-05", "tstop2 1.0E-09"),
    GOOD.replace("trel1", "trelx"),
    GOOD.replace("2.5E-09", "nan"),
])
def test_schedule_garbled(log):
    print("schedule: garbled line refused")
    with pytest.raises(MeasureError):
        div2_post.parse_schedule(log)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.1e-06, timestep = 2.5e-21: trouble with node \"clk_in\"",
    "tran simulation(s) aborted",
    "Warning : IC on non-existent node - zz, ignored",
])
def test_log_failures(line):
    print("log: failed step refused")
    with pytest.raises(MeasureError):
        div2_post.check_log("Circuit: div2\n" + line + "\n")


def test_log_clean_and_end():
    print("log: clean run accepted; short run refused")
    div2_post.check_log("Circuit: div2\nNo. of Data Rows : 12802\n")
    div2_post.check_end(np.array([0.0, 1e-9, 2e-9]), 2e-9)
    with pytest.raises(MeasureError):
        div2_post.check_end(np.array([0.0, 1e-9, 1.5e-9]), 2e-9)


def test_start_in_reset():
    print("start: reset state at t = 0, and a high Q refused")
    low = np.zeros(4)
    high = np.full(4, VDD)
    waves = {n: low for n in ("rst_n", "q", "qn", "clk_logic", "qn_logic")}
    waves.update(qb=high, clk_logicb=high)
    div2_post.check_start(waves, VDD)
    with pytest.raises(MeasureError):
        div2_post.check_start(dict(waves, q=high), VDD)
    with pytest.raises(MeasureError):
        div2_post.check_start(dict(waves, qb=low), VDD)


# ---- reset swing

def test_swing_known_and_worst_in_both_orders():
    print("swing: 45 mV inside the windows, 500 mV between them, worst trace in both orders")
    windows = [(0.0, 20e-9), (30e-9, 50e-9)]
    small = bump(0.045, 10e-9) + bump(0.5, 25e-9)
    wide = bump(-0.030, 40e-9) + bump(0.030, 45e-9)
    assert div2_post.swing_mv(T, {"qn": small}, windows) == pytest.approx(45.0, rel=1e-3)
    assert div2_post.swing_mv(T, {"q": wide}, windows) == pytest.approx(60.0, rel=1e-3)
    assert div2_post.swing_mv(T, {"qn": small, "q": wide}, windows) == pytest.approx(60.0, rel=1e-3)
    assert div2_post.swing_mv(T, {"q": wide, "qn": small}, windows) == pytest.approx(60.0, rel=1e-3)


def test_swing_bad_input():
    print("swing: no windows, an empty window, a short trace refused")
    with pytest.raises(MeasureError):
        div2_post.swing_mv(T, {"q": np.zeros(T.size)}, [])
    with pytest.raises(MeasureError):
        div2_post.swing_mv(T, {"q": np.zeros(T.size)}, [(70e-9, 80e-9)])
    with pytest.raises(MeasureError):
        div2_post.swing_mv(T, {"q": np.zeros(10)}, [(0.0, 20e-9)])


# ---- runts

def clean_edges(first=5e-9, count=16, spacing=TP):
    return [first + k * spacing for k in range(count)]


def test_runt_clean_square_is_zero():
    print("runts: a clean divided clock has none")
    assert div2_post.runt_pulses(T, from_edges(clean_edges()), VDD, TP) == 0
    assert div2_post.runt_pulses(T, from_edges(clean_edges(), high_first=True), VDD, TP) == 0


@pytest.mark.parametrize("high_first", [False, True])
def test_runt_found_in_both_polarities(high_first):
    print(f"runts: one short {'low' if high_first else 'high'} pulse found")
    edges = clean_edges()
    edges[5] = edges[4] + 0.5 * TP          # pulse 4-5 short, pulse 5-6 long
    v = from_edges(edges, high_first=high_first)
    assert div2_post.runt_pulses(T, v, VDD, TP) == 1


def test_runt_threshold_is_share_of_half_period():
    print("runts: 0.75 of the half period is a runt, 0.85 is not")
    for share, expected in ((0.75, 1), (0.85, 0)):
        edges = clean_edges()
        edges[5] = edges[4] + share * TP
        assert div2_post.runt_pulses(T, from_edges(edges), VDD, TP) == expected
        assert div2_post.runt_pulses(T, from_edges(edges), VDD, 2 * TP) >= 1


def test_glitch_that_turns_back():
    print("runts: excursions past a quarter of the supply that turn back")
    assert div2_post.runt_pulses(T, bump(0.4 * VDD, 20e-9), VDD, TP) == 1
    assert div2_post.runt_pulses(T, bump(0.2 * VDD, 20e-9), VDD, TP) == 0
    assert div2_post.runt_pulses(T, bump(-0.4 * VDD, 20e-9, base=VDD), VDD, TP) == 1
    assert div2_post.runt_pulses(T, bump(-0.2 * VDD, 20e-9, base=VDD), VDD, TP) == 0


def divider_waves(q_edges=None):
    """CLK rising every TP from 5 ns; Q and QB toggle 100 ps after each rise, CLK_LOGIC 100 ps after Q rises."""
    clk_rises = clean_edges(count=20)
    clk = from_edges([e + h * TP / 2 for e in clk_rises for h in (0, 1)])
    if q_edges is None:
        q_edges = [e + 100e-12 for e in clk_rises]
    q = from_edges(q_edges)
    q_rises = sorted(q_edges)[::2]
    logic = from_edges([e + 100e-12 for e in q_rises])
    return {"clk": clk, "q": q, "qb": VDD - q, "clk_logic": logic}


def test_runt_edges_clean_divider():
    print("runt_edges: a clean pair of dividers gives 0")
    total, _ = div2_post.runt_edges(T, divider_waves(), VDD, TP, [(4e-9, 30e-9), (30e-9 + TP / 4, 56e-9)])
    assert total == 0


def test_runt_edges_missing_edge():
    print("runt_edges: one Q toggle missing is counted on Q and QB")
    clk_rises = clean_edges(count=20)
    q_edges = [e + 100e-12 for e in clk_rises]
    del q_edges[7]
    waves = divider_waves(q_edges)
    total, details = div2_post.runt_edges(T, waves, VDD, TP, [(4e-9, 56e-9)])
    missing = {name: m for _, name, _, m in details}
    assert missing["q"] == 1 and missing["qb"] == 1
    assert total >= 2


def test_runt_edges_bad_input():
    print("runt_edges: a missing trace, no window or NaN refused")
    waves = divider_waves()
    with pytest.raises(MeasureError):
        div2_post.runt_edges(T, {k: v for k, v in waves.items() if k != "qb"}, VDD, TP, [(4e-9, 56e-9)])
    with pytest.raises(MeasureError):
        div2_post.runt_edges(T, waves, VDD, TP, [])
    bad = dict(waves, q=np.where(T > 20e-9, np.nan, waves["q"]))
    with pytest.raises(MeasureError):
        div2_post.runt_edges(T, bad, VDD, TP, [(4e-9, 56e-9)])


# ---- whole post script on a synthetic run

def synthetic_run(folder, log_extra="", extra_logic_edges=()):
    """A run folder whose waveforms follow the deck's schedule, with a 30 mV kick on QN in reset."""
    tp, trel1, tast2, trel2, tstop1, tstop2, tend = 2.5e-9, 20e-9, 40e-9, 60e-9, 89.75e-9, 200e-9, 320e-9
    t = np.arange(0, tend + 1e-12, 5e-12)
    rises = [1e-9 + k * tp for k in range(36)] + [100e-9 + k * tp for k in range(41)]
    clk = from_edges([r + h * tp / 2 for r in rises for h in (0, 1)], t=t)
    clk = np.where((t > 200e-9) & (t < 250e-9), VDD, clk)
    late = [251.25e-9 + k * tp for k in range(24)]
    clk = np.maximum(clk, from_edges([r + h * tp / 2 for r in late for h in (0, 1)], t=t))
    q_edges, q_high = [], False
    for r in sorted(rises + late):
        if trel1 < r < tast2 or r > trel2:
            q_edges.append(r + 100e-12)
            q_high = not q_high
        if r < tast2 < r + tp and q_high:
            q_edges.append(tast2 + 100e-12)
            q_high = False
    q = from_edges(q_edges, t=t)
    logic = from_edges(sorted([e + 100e-12 for e in q_edges[::2]] + list(extra_logic_edges)), t=t)
    rst_n = from_edges([trel1, tast2, trel2], t=t)
    qn = q + bump(0.03, 10e-9, t=t)
    data = np.column_stack([t, clk, rst_n, q, VDD - q, qn, logic, VDD - logic, logic])
    np.savetxt(folder / "div2_waves.txt", data, fmt="%.12e")
    (folder / "run.log").write_text(
        f"Circuit: div2\ndiv2 schedule: vdd {VDD} tp {tp} trel1 {trel1} tast2 {tast2} trel2 {trel2} "
        f"tstop1 {tstop1} tstop2 {tstop2} tend {tend}\n{log_extra}No. of Data Rows : {t.size}\n")


def run_post(folder):
    import os
    import subprocess
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "div2_post.py")], env=env,
                          capture_output=True, text=True)


def figures(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}


def test_post_known_run(tmp_path):
    print("post: a clean synthetic run gives 30 mV and no runts")
    synthetic_run(tmp_path)
    proc = run_post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    f = figures(proc.stdout)
    assert f["reset_swing_mv"] == pytest.approx(30.0, abs=0.05)
    assert f["runt_edges"] == 0


def test_post_counts_a_runt_after_the_restart(tmp_path):
    print("post: a 1 ns CLK_LOGIC pulse after the second restart gives 2 runts and 2 extra edges")
    synthetic_run(tmp_path, extra_logic_edges=(283e-9, 284e-9))
    proc = run_post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["runt_edges"] == 4


def test_post_fails_on_an_aborted_run(tmp_path):
    print("post: an aborted run and a missing waveform file fail")
    synthetic_run(tmp_path, log_extra="tran simulation(s) aborted\n")
    assert run_post(tmp_path).returncode != 0
    synthetic_run(tmp_path)
    (tmp_path / "div2_waves.txt").unlink()
    assert run_post(tmp_path).returncode != 0
