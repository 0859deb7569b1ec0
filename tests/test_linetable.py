"""Line table, lock flops and VCTRL updates of the logic bench."""
import math

import pytest

from model import linetable
from model.linetable import LineTable, flop_reads, late, phase_error

TABLE = LineTable(corner="tt", vrefl=0.60, vstar=0.66, vrefh=0.72,
                  t_vrefh=(1.0e-9, 2.0e-9), t_vrefl=(4.0e-9, 8.0e-9), flop_offset=0.0, preset_tau=20e-9)


def test_delay_known_answers():
    assert TABLE.delay(0, 0.72) == pytest.approx(1.0e-9)
    assert TABLE.delay(0, 0.60) == pytest.approx(4.0e-9)
    # log-linear: the window's middle is the geometric mean
    assert TABLE.delay(1, 0.66) == pytest.approx(4.0e-9)
    assert TABLE.delay(0, 0.66, scale=1.5) == pytest.approx(3.0e-9)
    assert TABLE.vqh == pytest.approx(0.69)
    assert TABLE.nb == 1 and TABLE.bands == 2


def test_slope_and_inverse():
    # ln T falls by ln 4 over 0.12 V: |dT/dV| = T ln4 / 0.12
    assert TABLE.k_dl(0, 0.66) == pytest.approx(2.0e-9 * math.log(4) / 0.12)
    assert TABLE.voltage_for(1, 4.0e-9) == pytest.approx(0.66)
    assert TABLE.voltage_for(0, 1.0e-9) == pytest.approx(0.72)


@pytest.mark.parametrize("t, d4, d7, d8, d9", [
    (0.95, False, False, False, True),   # in the window, early
    (1.05, False, False, True, True),    # in the window, late
    (0.80, False, False, False, False),  # TAP9 done: too fast
    (1.20, False, True, True, True),     # TAP7 not done: too slow
    (2.94, True, False, False, True),    # 3 Tp reads in window modulo 2 Tp; only D4 rejects it
])
def test_flops_read_modulo_two_periods(t, d4, d7, d8, d9):
    tp = 2.5e-9
    assert flop_reads(t * tp, tp) == {"D4": d4, "D7": d7, "D8": d8, "D9": d9}


def test_flop_offset_moves_the_decision_both_ways():
    tp = 2.5e-9
    # a line 5 ps short of Tp reads early with no offset, late once the flops add 10 ps
    assert not flop_reads(tp - 5e-12, tp)["D8"]
    assert flop_reads(tp - 5e-12, tp, 10e-12)["D8"]
    # and 5 ps long reads early with the offset at -10 ps
    assert flop_reads(tp + 5e-12, tp)["D8"]
    assert not flop_reads(tp + 5e-12, tp, -10e-12)["D8"]
    # a setup of 150 ps turns band 0 at VREFH 2.39 ns at 2.5 ns into a late reading (the range check)
    assert not late(2.39e-9, tp) and late(2.39e-9, tp, 150e-12)
    with pytest.raises(ValueError):
        flop_reads(tp, tp, tp)
    with pytest.raises(ValueError):
        flop_reads(tp, tp, float("nan"))


def test_late_reading():
    tp = 2.5e-9
    assert late(1.01 * tp, tp) and not late(0.99 * tp, tp)
    assert late(2.94 * tp, tp)  # D4 not done counts as late
    assert late(1.9 * tp, tp) and late(2.1 * tp, tp)


def test_true_lock_window():
    tp = 2.5e-9
    assert linetable.in_lock_window(tp, tp)
    assert linetable.in_lock_window(1.12 * tp, tp) and not linetable.in_lock_window(1.16 * tp, tp)
    assert linetable.in_lock_window(0.9 * tp, tp) and not linetable.in_lock_window(0.88 * tp, tp)
    assert not linetable.in_lock_window(3.0 * tp, tp)      # 3 Tp is not lock, whatever the flops read
    assert not linetable.in_lock_window(tp, 2 * tp)
    with pytest.raises(ValueError):
        linetable.in_lock_window(tp, -tp)


def test_phase_error_sign_and_wrap():
    tp = 2.5e-9
    assert phase_error(1.1 * tp, tp) == pytest.approx(0.1 * tp)
    assert phase_error(0.9 * tp, tp) == pytest.approx(-0.1 * tp)
    assert phase_error(3.1 * tp, tp) == pytest.approx(0.1 * tp)


def test_loop_update_and_slope():
    loop = linetable.Loop(B=0.02, S=1e8, v_star=0.66, amp_lo=0.1, amp_hi=1.1)
    assert loop.update(0.60, 0.0) == pytest.approx(0.98 * 0.60 + 0.02 * 0.66)
    # a late line raises VCTRL
    assert loop.update(0.66, 1e-10) > 0.66
    assert loop.update(0.66, 1.0) == pytest.approx(0.98 * 0.66 + 0.02 * 1.1)
    s = linetable.slope_for_root(TABLE, 1, 4.0e-9, 0.02, 0.6)
    a = s * TABLE.k_dl(1, 0.66)
    assert 1 - 0.02 * (a + 1) == pytest.approx(0.6)


def test_settle_preset():
    assert linetable.settle_preset(0.0, 1.0, 20e-9, 20e-9) == pytest.approx(1 - math.exp(-1))
    with pytest.raises(ValueError):
        linetable.settle_preset(0.0, 1.0, 1e-9, 0.0)


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        LineTable("tt", 0.72, 0.66, 0.60, (1e-9, 2e-9), (4e-9, 8e-9), 0.0, 20e-9)      # window upside down
    with pytest.raises(ValueError):
        LineTable("tt", 0.60, 0.66, 0.72, (4e-9, 2e-9), (1e-9, 8e-9), 0.0, 20e-9)      # edges swapped
    with pytest.raises(ValueError):
        LineTable("tt", 0.60, 0.66, 0.72, (1e-9,) * 3, (2e-9,) * 3, 0.0, 20e-9)        # 3 bands
    with pytest.raises(ValueError):
        LineTable("tt", 0.60, 0.66, 0.72, (1e-9, 2e-9), (4e-9, 8e-9), 0.0, 0.0)  # no time constant
    with pytest.raises(ValueError):
        LineTable("tt", 0.60, 0.66, 0.72, (1e-9, 2e-9), (4e-9, 8e-9), 2e-9, 20e-9)  # offset past 1 ns
    with pytest.raises(ValueError):
        flop_reads(0.0, 2.5e-9)
    with pytest.raises(ValueError):
        TABLE.delay(2, 0.66)
    with pytest.raises(ValueError):
        TABLE.preset("VMID")


def test_load_round_trip_and_bad_files(tmp_path):
    good = ("# corner: tt\n# vrefl_v: 0.6\n# vstar_v: 0.66\n# vrefh_v: 0.72\n# flop_offset_s: -4e-12\n# preset_tau_s: 2.5e-8\n"
            "band,delay_at_vrefh_s,delay_at_vrefl_s\n0,1e-9,4e-9\n1,2e-9,8e-9\n")
    path = tmp_path / "t.csv"
    path.write_text(good)
    table = linetable.load(path)
    assert table.t_vrefl == (4e-9, 8e-9) and table.vstar == 0.66
    assert table.flop_offset == pytest.approx(-4e-12)
    assert table.preset_tau == pytest.approx(25e-9)
    for bad in (good.replace("# vstar_v: 0.66\n", ""),
                good.replace("# flop_offset_s: -4e-12\n# preset_tau_s: 2.5e-8\n", ""),
                good.replace("-4e-12", "four"),
                good.replace("-4e-12", "2e-9"),
                good.replace("# preset_tau_s: 2.5e-8\n", ""),
                good.replace("2.5e-8", "-2.5e-8"),
                good.replace("2.5e-8", "slow"),
                good.replace("1,2e-9,8e-9", "2,2e-9,8e-9"),
                good.replace("1,2e-9,8e-9", "1,2e-9"),
                good.replace("1,2e-9,8e-9", "1,two,8e-9"),
                good.replace("band,delay_at_vrefh_s", "band,delay_at_vrefl_s")):
        path.write_text(bad)
        with pytest.raises(ValueError):
            linetable.load(path)
