"""Logic bench cases: the RTL's loops closed around the phase-domain model."""

from __future__ import annotations

import math
import os

import cocotb
from cocotb.triggers import Timer

from logic_env import (A_BAND, A_CTRL, A_STATUS, CTRL_EN, CTRL_HOP_EN, CTRL_OVERRIDE, CTRL_RECAL,
                       CTRL_STBY, S_LOCKED, S_OOR, S_PROBE, S_STBY, S_TRIPPED, SYNC_CYCLES, TRIP_COUNT,
                       Bench, linetable)

LOCK_LIMIT = 1500        # logic cycles from a search start to LOCK
HOLD = 200               # cycles a lock must hold once reached
WAKE_LIMIT = 40          # logic cycles from wake to LOCK
STANDBY_S = 10e-6
DROOP = 1.0e3            # V/s: 10 mV over 10 us of standby
LOCK_N = 8               # LOCKCFG.N at reset
DRIFT_CYCLES = 2000      # logic cycles for the lock point to drift from V* past a window edge
PAST_EDGE = 0.040        # V: how far past the edge the drift takes the lock point
TRIPPED_HOLD = 300       # cycles the trip is left to last


def table():
    return linetable.load(os.environ["MOLTAP_TABLE"])


async def begin(dut, name: str, tp: float) -> Bench:
    bench = Bench(dut, table(), tp, name)
    await bench.reset()
    return bench


async def expect_lock(bench: Bench, label: str = "", limit: int = LOCK_LIMIT):
    """Run to LOCK; the band must be the band rule's for the same line and period."""
    rule = bench.rule_choice()
    n = await bench.run_until(lambda o: o.LOCK == 1, limit)
    bench.check(rule.status == "ok", f"band rule gives {rule.status} at Tp {bench.tp*1e9:.3f} ns{label}")
    if not bench.check(n is not None, f"no lock within {limit} cycles{label}"):
        flags = f"oor_short {bench.out.OOR_SHORT} oor_long {bench.out.OOR_LONG}"
        bench.note(f"no lock{label}: band {bench.out.B}, state {bench.out.STATE}, {flags}")
        return None
    bench.check(rule.band == bench.out.B, f"band {bench.out.B} where the rule gives {rule.band}{label}")
    bench.note(f"lock{label} in {n} cycles on band {bench.out.B} (rule {rule.band})")
    return n


async def hold_lock(bench: Bench, label: str = "", cycles: int = HOLD) -> None:
    rises = bench.lock_rises
    await bench.run(cycles)
    bench.check(bench.out.LOCK == 1 and bench.lock_rises == rises, f"lock not held{label}")
    inside = bench.table.vrefl <= bench.v <= bench.table.vrefh
    bench.check(inside, f"VCTRL {bench.v:.4f} V outside the window{label}")
    bench.note(f"lock_pos{label} {bench.lock_position():+.2f}, error {bench.error_ps():+.1f} ps")


async def expect_out_of_range(bench: Bench, flag: str, cycles: int = 1500) -> None:
    rule = bench.rule_choice()
    await bench.run(cycles)
    got = "oor_short" if bench.out.OOR_SHORT else "oor_long" if bench.out.OOR_LONG else "none"
    bench.check(got == flag, f"flag {got} where {flag} is due")
    bench.check(rule.status == flag, f"band rule gives {rule.status} where {flag} is due")
    bench.check(bench.out.STATE == S_OOR, f"state {bench.out.STATE} where the search must stop")
    bench.check(bench.searches == 1, f"{bench.searches} searches where one is due")
    bench.check(bench.lock_rises == 0, "LOCK rose out of range")
    bench.note(f"flag {got}, searches {bench.searches}")


def scale_for(bench: Bench, v_target: float) -> float:
    """The line scale at which the closed loop settles at VCTRL = v_target in the present band."""
    loop = bench.loop_for(bench.out.B)
    e = (v_target - loop.v_star) / loop.S
    return (bench.tp + e) / bench.table.delay(bench.out.B, v_target)


# ---- start-up ----------------------------------------------------------------------------


async def start(dut, name: str, tp: float) -> Bench:
    """A start from reset at one period: one search, then lock held."""
    bench = await begin(dut, name, tp)
    if await expect_lock(bench):
        await hold_lock(bench)
    bench.check(bench.searches == 1, f"{bench.searches} searches where one is due")
    return bench


@cocotb.test()
async def start_400mhz(dut):
    bench = await start(dut, "start_400mhz", 2.5e-9)
    bench.record()


@cocotb.test()
async def start_200mhz(dut):
    bench = await start(dut, "start_200mhz", 5.0e-9)
    bench.record()


@cocotb.test()
async def cold_start_ss_400mhz(dut):
    bench = await start(dut, "cold_start_ss_400mhz", 2.5e-9)
    bench.note(f"band 0 at VREFH {bench.table.t_vrefh[0]*1e9:.3f} ns ({bench.table.corner})")
    bench.record()


@cocotb.test()
async def tp_at_band_edge(dut):
    t = table()
    k = t.bands // 2
    tp = t.t_vrefl[k] * (1 - 1e-3)
    bench = await begin(dut, "tp_at_band_edge", tp)
    bench.note(f"Tp {tp*1e9:.4f} ns just inside band {k}'s slow edge")
    if await expect_lock(bench):
        await hold_lock(bench)
        position = bench.lock_position()
        bench.check(abs(position) <= 0.5, f"lock at {position:+.2f} half-windows from V*, "
                    "beyond a quarter window")
    bench.record()


@cocotb.test()
async def period_sweep(dut):
    bench = Bench(dut, table(), 2.5e-9, "period_sweep")
    worst = 0.0
    for n in range(11):
        bench.tp = 2.5e-9 * 2 ** (n / 10)
        bench.searches = 0
        await bench.reset()
        if await expect_lock(bench, f" at {bench.tp*1e9:.3f} ns"):
            await hold_lock(bench, f" at {bench.tp*1e9:.3f} ns", cycles=50)
            worst = max(worst, abs(bench.lock_position()))
        bench.check(bench.searches == 1, f"{bench.searches} searches at {bench.tp*1e9:.3f} ns")
    bench.notes = [text for text in bench.notes if not text.startswith(("lock ", "lock_pos"))]
    bench.note(f"11 periods from 2.5 to 5.0 ns; largest |lock_pos| {worst:.2f}")
    bench.record()


@cocotb.test()
async def tp_in_search_gap(dut):
    t = table()
    gaps = []
    for k in range(1, t.bands):
        slow_prev = t.delay(k - 1, t.vstar)
        fast = t.t_vrefh[k]
        if slow_prev < fast:
            gaps.append((abs(math.log(math.sqrt(slow_prev * fast) / 3.5e-9)), k, math.sqrt(slow_prev * fast)))
    if gaps:
        _, k, tp = min(gaps)
        text = f"Tp {tp*1e9:.4f} ns between band {k-1} at VSTAR and band {k} at VREFH"
    else:
        k = t.bands // 2
        tp = t.t_vrefh[k]
        text = f"no gap in this table; Tp {tp*1e9:.4f} ns at band {k}'s fast edge"
    bench = await begin(dut, "tp_in_search_gap", tp)
    bench.note(text)
    if await expect_lock(bench):
        await hold_lock(bench)
    bench.check(bench.searches == 1, f"{bench.searches} searches where one is due")
    bench.record()


# ---- out of range and aliasing --------------------------------------------------------------


@cocotb.test()
async def out_of_range_short(dut):
    t = table()
    bench = await begin(dut, "out_of_range_short", 0.8 * t.t_vrefh[0])
    await expect_out_of_range(bench, "oor_short")
    bench.record()


@cocotb.test()
async def out_of_range_long(dut):
    t = table()
    bench = await begin(dut, "out_of_range_long", 1.3 * t.t_vrefl[-1])
    await expect_out_of_range(bench, "oor_long")
    bench.record()


@cocotb.test()
async def recal_after_oor_long_400mhz(dut):
    """OOR_LONG leaves PRESEL at VREFL with PRE high, so the range check after CTRL.RECAL loads VREFH
    from the window's other edge."""
    t = table()
    bench = await begin(dut, "recal_after_oor_long_400mhz", 1.3 * t.t_vrefl[-1])
    await expect_out_of_range(bench, "oor_long")
    bench.check(abs(bench.v - t.vrefl) < 1e-3, f"VCTRL {bench.v:.4f} V, not at VREFL after OOR_LONG")
    bench.tp = 2.5e-9
    await bench.write(A_CTRL, CTRL_EN | CTRL_RECAL)
    if await expect_lock(bench, " after the recalibration"):
        await hold_lock(bench, " after the recalibration", cycles=50)
    bench.note(f"preset time constant {t.preset_tau*1e9:.1f} ns ({t.corner})")
    bench.record()


@cocotb.test()
async def start_at_3tp(dut):
    t = table()
    bench = await begin(dut, "start_at_3tp", t.t_vrefh[0] / 2.95)
    bench.note(f"Tp {bench.tp*1e9:.4f} ns: band 0 at VREFH reads early modulo 2Tp, D4 not done")
    await expect_out_of_range(bench, "oor_short")
    bench.record()


@cocotb.test()
async def step_x3_unrequested(dut):
    bench = await begin(dut, "step_x3_unrequested", 4.0e-9)
    if await expect_lock(bench):
        await hold_lock(bench, cycles=50)
    bench.tp = 4.0e-9 / 3
    dropped = await bench.run_until(lambda o: o.LOCK == 0, 40)
    bench.check(dropped is not None, "LOCK held at 3 Tp after a x3 step")
    await bench.run(1500)
    bench.check(bench.out.LOCK == 0, "LOCK high after a x3 step")
    bench.check(bench.out.OOR_SHORT == 1, "no OOR_SHORT after a x3 step out of the line's range")
    bench.check(bench.searches == 2, f"{bench.searches} searches where two are due")
    bench.note(f"LOCK fell {dropped} cycles after the step; searches {bench.searches}")
    bench.record()


# ---- host requests ---------------------------------------------------------------------------


@cocotb.test()
async def recal_400_200_400(dut):
    bench = await begin(dut, "recal_400_200_400", 2.5e-9)
    if await expect_lock(bench, " at 400 MHz"):
        await hold_lock(bench, " at 400 MHz", cycles=50)
    for tp, label in ((5.0e-9, " at 200 MHz"), (2.5e-9, " back at 400 MHz")):
        bench.tp = tp
        await bench.write(A_CTRL, CTRL_EN | CTRL_RECAL)
        if await expect_lock(bench, label):
            await hold_lock(bench, label, cycles=50)
    bench.check(bench.searches == 3, f"{bench.searches} searches where three are due")
    bench.record()


async def temperature_ramp(dut, name: str, grant: bool) -> None:
    bench = await begin(dut, name, 3.3e-9)
    if await expect_lock(bench):
        await hold_lock(bench, cycles=50)
    first = bench.out.B
    await bench.write(A_CTRL, CTRL_EN | (CTRL_HOP_EN if grant else 0))
    steps, top = 4000, 1.30
    for n in range(steps):
        bench.scale = 1.0 + (top - 1.0) * (n + 1) / steps
        await bench.step()
    await bench.run(500)
    moves = ", ".join(f"{a}->{b}" for a, b in bench.hop_log)
    bench.note(f"27 -> 100 C as a line {top:.2f} times slower: band {first} to {bench.out.B}, "
               f"hops {bench.hops} ({moves or 'none'}), searches {bench.searches}")
    if grant:
        bench.check(bench.hops >= 1, "no hop in a warm-up that leaves the window")
        bench.check(all(a != b for a, b in bench.hop_log), "a hop that kept its band")
        bench.check(bench.searches == 1, f"{bench.searches} searches: a trip started a full search")
        bench.check(bench.out.LOCK == 1, "no lock at the end of the warm-up")
        inside = bench.table.vrefl <= bench.v <= bench.table.vrefh
        bench.check(inside, f"VCTRL {bench.v:.4f} V outside the window after the warm-up")
    else:
        bench.check(bench.hops == 0, f"{bench.hops} hops without a grant")
        bench.check(bench.hop_req_seen, "no hop request raised")
        if bench.out.HOP_REQ:
            bench.check(await bench.read(A_STATUS) & 8 == 8, "STATUS does not show HOP_REQ")
    bench.record()


@cocotb.test()
async def warmup_hop_granted(dut):
    await temperature_ramp(dut, "warmup_hop_granted", True)


@cocotb.test()
async def warmup_hop_refused(dut):
    await temperature_ramp(dut, "warmup_hop_refused", False)


# ---- window trips without a grant -------------------------------------------------------------


async def drift(bench: Bench, v_target: float, cycles: int, watch=None) -> None:
    """Ramp the line's scale so that the lock point moves to v_target in the present band;
    watch(n, o) sees every cycle."""
    first, last = bench.scale, scale_for(bench, v_target)
    for n in range(cycles):
        bench.scale = first + (last - first) * (n + 1) / cycles
        o = await bench.step()
        if watch:
            watch(n, o)


async def drift_out(bench: Bench, high: bool) -> dict:
    """Drift the lock point past a window edge with no grant; LOCK must fall a fixed count after
    the first trip, with HOP_REQ up, the band kept and the line inside the true lock window."""
    t = bench.table
    edge = t.vrefh if high else t.vrefl
    target = edge + PAST_EDGE if high else edge - PAST_EDGE
    seen = {"trip": None, "fell": None, "out": 0}

    def watch(n, o):
        if seen["trip"] is None and bench.trip_run == 1:
            seen["trip"] = n
        if seen["fell"] is None and o.LOCK == 0:
            seen["fell"] = n
        if not bench.in_true_window():
            seen["out"] += 1

    band, searches = bench.out.B, bench.searches
    bench.note(f"drift from {bench.v:.4f} V to a lock point {PAST_EDGE*1e3:.0f} mV past "
               f"{'VREFH' if high else 'VREFL'} ({edge:.4f} V) over {DRIFT_CYCLES} cycles")
    await drift(bench, target, DRIFT_CYCLES, watch)
    await bench.run(TRIPPED_HOLD)
    o = bench.out

    trip, fell = seen["trip"], seen["fell"]
    due = SYNC_CYCLES + TRIP_COUNT
    if bench.check(trip is not None and fell is not None, "no trip, or LOCK never fell, in the drift"):
        bench.check(fell - trip == due, f"LOCK fell {fell - trip} cycles after the first trip where {due} are due")
        bench.note(f"LOCK fell {fell - trip} cycles after the first trip")
    bench.check(seen["out"] == 0, f"the line left the true lock window on {seen['out']} cycles, "
                "so D7 and D9 would have dropped LOCK as well")
    bench.check(bench.trip_run > TRIPPED_HOLD, "the trip did not last")
    bench.check((o.LOCK, o.HOP_REQ, o.STATE) == (0, 1, S_TRIPPED),
                f"LOCK {o.LOCK}, HOP_REQ {o.HOP_REQ}, state {o.STATE} on a lasting trip without a grant")
    bench.check(o.B == band and bench.hops == 0 and bench.searches == searches,
                f"band {band} to {o.B}, hops {bench.hops}, searches {bench.searches - searches} without a grant")
    status = await bench.read(A_STATUS)
    bench.check(status == (S_TRIPPED << 4) | 8, f"STATUS {status:#04x} where {(S_TRIPPED << 4) | 8:#04x} is due")
    bench.note(f"VCTRL {bench.v:.4f} V, error {bench.error_ps():+.1f} ps, STATUS {status:#04x}")
    return {"band": band, "searches": searches}


async def trip_without_grant(dut, name: str, tp: float, high: bool) -> None:
    """No grant: LOCK falls and stays low while the trip lasts; when the line drifts back, HOP_REQ
    falls and LOCK returns after the acquire count on the same band."""
    bench = await begin(dut, name, tp)
    if not await expect_lock(bench):
        bench.record()
        return
    await hold_lock(bench, cycles=50)
    start_v = bench.v
    kept = await drift_out(bench, high)

    seen = {"clear": None, "req_low": None, "lock": None}

    def watch(n, o):
        if seen["clear"] is None and bench.trip_run == 0:
            seen["clear"] = n
        if seen["clear"] is not None:
            if seen["req_low"] is None and o.HOP_REQ == 0:
                seen["req_low"] = n
            if seen["lock"] is None and o.LOCK == 1:
                seen["lock"] = n

    await drift(bench, start_v, DRIFT_CYCLES, watch)
    clear, req_low, lock = seen["clear"], seen["req_low"], seen["lock"]
    if bench.check(None not in (clear, req_low, lock), "the trip never cleared, or LOCK never returned"):
        bench.check(req_low - clear == SYNC_CYCLES + 1,
                    f"HOP_REQ fell {req_low - clear} cycles after the trip cleared where {SYNC_CYCLES + 1} are due")
        bench.check(lock - clear == SYNC_CYCLES + LOCK_N,
                    f"LOCK returned {lock - clear} cycles after the trip cleared where {SYNC_CYCLES + LOCK_N} are due")
        bench.note(f"LOCK back {lock - clear} cycles after the trip cleared")
    await hold_lock(bench, " after the drift back")
    bench.check(bench.out.B == kept["band"] and bench.hops == 0 and bench.searches == kept["searches"],
                "band moved, hop or search after the drift back")
    bench.record()


async def trip_late_grant(dut, name: str, tp: float, high: bool) -> None:
    """The grant comes after LOCK fell: the hop goes toward the band rule's band for the line as it
    is now, then LOCK returns and holds."""
    bench = await begin(dut, name, tp)
    if not await expect_lock(bench):
        bench.record()
        return
    await hold_lock(bench, cycles=50)
    kept = await drift_out(bench, high)
    rule = bench.rule_choice()
    lasted = bench.trip_run
    await bench.write(A_CTRL, CTRL_EN | CTRL_HOP_EN)
    bench.check(bench.hops == 1, f"{bench.hops} hops by the end of the grant's write where one is due")
    n = await bench.run_until(lambda o: o.LOCK == 1, LOCK_LIMIT)
    if bench.check(n is not None, f"no lock within {LOCK_LIMIT} cycles of the late grant"):
        band = bench.out.B
        toward = band < kept["band"] if high else band > kept["band"]
        bench.check(toward, f"hop from band {kept['band']} to {band}, away from the trip")
        bench.check(rule.status == "ok" and band == rule.band,
                    f"hop to band {band} where the rule gives {rule.band} ({rule.status})")
        bench.note(f"grant {lasted} cycles into the trip: band {kept['band']} to {band} (rule {rule.band}), "
                   f"LOCK in {n} cycles")
        await hold_lock(bench, " after the hop")
    bench.check(bench.hops == 1 and bench.searches == kept["searches"],
                f"{bench.hops} hops and {bench.searches - kept['searches']} searches after the grant")
    bench.record()


@cocotb.test()
async def trip_past_vrefh_no_grant(dut):
    await trip_without_grant(dut, "trip_past_vrefh_no_grant", 2.5e-9, True)


@cocotb.test()
async def trip_past_vrefl_no_grant(dut):
    await trip_without_grant(dut, "trip_past_vrefl_no_grant", 5.0e-9, False)


@cocotb.test()
async def trip_past_vrefh_late_grant(dut):
    await trip_late_grant(dut, "trip_past_vrefh_late_grant", 2.5e-9, True)


@cocotb.test()
async def trip_past_vrefl_late_grant(dut):
    await trip_late_grant(dut, "trip_past_vrefl_late_grant", 5.0e-9, False)


@cocotb.test()
async def trip_clears_early(dut):
    """Trips of TRIP_COUNT - 1 readings at each edge, three a side: LOCK and the band hold,
    and HOP_REQ never rises."""
    bench = await begin(dut, "trip_clears_early", 2.5e-9)
    if not await expect_lock(bench):
        bench.record()
        return
    await hold_lock(bench, cycles=50)
    band, rises = bench.out.B, bench.lock_rises
    t = bench.table
    longest, trips = 0, 0
    for high in (True, False):
        inside = t.vrefh - 0.003 if high else t.vrefl + 0.003
        await drift(bench, inside, 500)
        await bench.run(50)
        for _ in range(3):
            # Creep outward until the comparator trips, then step the line back at once; the loop
            # brings VCTRL inside within one logic cycle.
            base = bench.scale
            for n in range(400):
                bench.scale = base * (1 + (1e-4 if high else -1e-4) * (n + 1))
                await bench.step()
                if bench.trip_run:
                    break
            bench.scale = scale_for(bench, inside)
            run = bench.trip_run
            while bench.trip_run:
                await bench.step()
                run = max(run, bench.trip_run)
            longest = max(longest, run)
            trips += run > 0
            await bench.run(40)
    await bench.run(HOLD)
    o = bench.out
    bench.check(trips == 6 and longest == TRIP_COUNT - 1,
                f"{trips} trips with the longest {longest} readings, where 6 trips of {TRIP_COUNT - 1} are due")
    bench.check(o.LOCK == 1 and bench.lock_rises == rises and o.STATE == S_LOCKED,
                "LOCK fell on a trip shorter than TRIP_COUNT readings")
    bench.check(not bench.hop_req_seen, "HOP_REQ rose on a trip shorter than TRIP_COUNT readings")
    bench.check(o.B == band and bench.hops == 0 and bench.searches == 1, "band moved, hop or search")
    bench.note(f"{trips} trips, the longest {longest} reading; at the end LOCK {o.LOCK}, "
               f"HOP_REQ seen {int(bench.hop_req_seen)}")
    bench.record()


# ---- standby -------------------------------------------------------------------------------


async def standby(bench: Bench, stop_clock: bool) -> None:
    band, searches, hops = bench.out.B, bench.searches, bench.hops
    bench.stby_pin = 1
    await bench.run(6)
    bench.check(bench.out.STATE == S_STBY, f"state {bench.out.STATE} in standby")
    bench.check(bench.out.LOCK == 0, "LOCK high in standby")
    if stop_clock:
        await bench.stop_clock(STANDBY_S)
    else:
        await bench.run(int(STANDBY_S / (4 * bench.tp)))
    bench.check(bench.out.LOCK == 0, "LOCK high in standby")
    bench.note(f"VCTRL at wake {bench.v:.4f} V (window {bench.table.vrefl:.4f}..{bench.table.vrefh:.4f})")
    bench.stby_pin = 0
    n = await bench.run_until(lambda o: o.LOCK == 1, WAKE_LIMIT)
    bench.check(n is not None, f"no lock within {WAKE_LIMIT} cycles of wake")
    await bench.run(HOLD)
    bench.check(bench.out.LOCK == 1, "lock lost after wake")
    bench.check(bench.out.B == band, "band changed over standby")
    bench.check(bench.searches == searches, "a search started after standby")
    bench.check(bench.hops == hops, "a hop after standby")
    bench.note(f"LOCK {n} cycles after wake; error {bench.error_ps():+.1f} ps")


@cocotb.test()
async def standby_clock_stop(dut):
    bench = await begin(dut, "standby_clock_stop", 2.5e-9)
    if await expect_lock(bench):
        await hold_lock(bench, cycles=50)
        bench.droop = -DROOP
        await standby(bench, stop_clock=True)
    bench.record()


async def standby_at_edge(dut, name: str, high: bool) -> None:
    bench = await begin(dut, name, 2.5e-9)
    if await expect_lock(bench):
        await bench.write(A_CTRL, CTRL_EN | CTRL_HOP_EN)
        target = bench.table.vrefh - 0.003 if high else bench.table.vrefl + 0.003
        bench.scale = scale_for(bench, target)
        await bench.run(300)
        bench.check(bench.out.LOCK == 1 and bench.hops == 0, "lock not held just inside the window")
        bench.note(f"VCTRL {bench.v:.4f} V before standby")
        bench.droop = DROOP if high else -DROOP
        await standby(bench, stop_clock=False)
    bench.record()


@cocotb.test()
async def standby_near_vrefh(dut):
    await standby_at_edge(dut, "standby_near_vrefh", True)


@cocotb.test()
async def standby_near_vrefl(dut):
    await standby_at_edge(dut, "standby_near_vrefl", False)


@cocotb.test()
async def standby_by_register(dut):
    bench = await begin(dut, "standby_by_register", 2.5e-9)
    if await expect_lock(bench):
        band, searches = bench.out.B, bench.searches
        bench.droop = -DROOP
        await bench.write(A_CTRL, CTRL_EN | CTRL_STBY)
        await bench.run(4)
        o = bench.out
        bench.check((o.STATE, o.LOCK, o.SHARE_EN, o.LINE_EN) == (S_STBY, 0, 0, 0),
                    "register standby: share, launch or LOCK not off")
        await bench.run(int(STANDBY_S / (4 * bench.tp)))
        await bench.write(A_CTRL, CTRL_EN)
        n = await bench.run_until(lambda o: o.LOCK == 1, WAKE_LIMIT)
        bench.check(n is not None, f"no lock within {WAKE_LIMIT} cycles of a register wake")
        bench.check(bench.out.B == band and bench.searches == searches, "band or search after standby")
        bench.note(f"LOCK {n} cycles after the register wake was acknowledged")
    bench.record()


async def standby_in_search(dut, name: str, probe: int, into: int, by_register: bool,
                            preset: int = 0) -> None:
    """Standby raised `into` cycles after the search loads its probe of band `probe` at `preset`
    (PRESEL, VREFL by default).

    The search holds with the launch off and its band kept, and after the wake it repeats the probe
    it was in: one search in all, on the band rule's band, no out-of-range flag, LOCK after the wake.
    """
    bench = await begin(dut, name, 2.5e-9)
    rule = bench.rule_choice()
    probing = await bench.run_until(lambda o: (o.STATE, o.PRE, o.PRESEL, o.B) == (S_PROBE, 1, preset, probe),
                                    LOCK_LIMIT)
    if not bench.check(probing is not None, f"the search never probed band {probe} at PRESEL {preset}"):
        bench.record()
        return
    await bench.run(into)
    bench.droop = -DROOP
    if by_register:
        await bench.write(A_CTRL, CTRL_EN | CTRL_STBY)
    else:
        bench.stby_pin = 1
    entered = await bench.run_until(lambda o: o.STATE == S_STBY, 20)
    bench.check(entered is not None, "the search did not stop for standby")
    await bench.run(2)
    band = bench.out.B
    o = bench.out
    bench.check(o.LOCK == 0 and not (by_register and (o.LINE_EN or o.SHARE_EN)),
                "standby in a search: LOCK high, or the register left share or launch on")
    moved = False
    for _ in range(int(STANDBY_S / (4 * bench.tp))):
        o = await bench.step()
        moved |= o.B != band or o.STATE != S_STBY
    bench.check(not moved, "the search moved the band or left standby before the wake")
    bench.check(not bench.oor_seen, "an out-of-range flag in standby during a search")
    bench.note(f"standby from {'CTRL.STBY' if by_register else 'the STBY pin'} {into} cycles into "
               f"the probe of band {probe}; held on band {band} for {STANDBY_S*1e6:.0f} us")
    if by_register:
        await bench.write(A_CTRL, CTRL_EN)
    else:
        bench.stby_pin = 0
    bench.check(rule.status == "ok", f"band rule gives {rule.status}")
    if await expect_lock(bench, " after the wake"):
        await hold_lock(bench, " after the wake", cycles=50)
    bench.check(not bench.oor_seen, "an out-of-range flag after standby during a search")
    bench.check(bench.searches == 1, f"{bench.searches} searches where one is due")
    bench.record()


@cocotb.test()
async def standby_pin_probe_early(dut):
    await standby_in_search(dut, "standby_pin_probe_early", probe=2, into=2, by_register=False)


@cocotb.test()
async def standby_pin_probe_late(dut):
    await standby_in_search(dut, "standby_pin_probe_late", probe=8, into=2, by_register=False)


@cocotb.test()
async def standby_register_probe_early(dut):
    await standby_in_search(dut, "standby_register_probe_early", probe=2, into=0, by_register=True)


@cocotb.test()
async def standby_register_probe_late(dut):
    await standby_in_search(dut, "standby_register_probe_late", probe=8, into=0, by_register=True)


@cocotb.test()
async def disable_and_enable(dut):
    bench = await begin(dut, "disable_and_enable", 3.3e-9)
    if await expect_lock(bench):
        await bench.write(A_CTRL, 0)
        await bench.run(4)
        o = bench.out
        bench.check((o.STATE, o.LOCK, o.LINE_EN, o.SHARE_EN) == (0, 0, 0, 0),
                    "CTRL.EN low: not idle with the launch off")
        await bench.write(A_CTRL, CTRL_EN)
        if await expect_lock(bench, " after enable"):
            await hold_lock(bench, " after enable", cycles=50)
        bench.check(bench.searches == 2, f"{bench.searches} searches where two are due")
    bench.record()


# ---- reset ---------------------------------------------------------------------------------


@cocotb.test()
async def reset_mid_search(dut):
    bench = await begin(dut, "reset_mid_search", 2.5e-9)
    await bench.run(60)
    bench.check(bench.out.STATE == 1 and bench.out.LOCK == 0, "not in search at cycle 60")
    dut.CLK_LOGIC.value = 1
    await Timer(bench.half_ps // 2, unit="ps")
    dut.RST_N.value = 0
    await Timer(1, unit="ps")
    o = bench.sample()
    known = (o.B, o.PRE, o.PRESEL, o.SHARE_EN, o.LINE_EN, o.LOCK, o.STATE) == (0, 1, 3, 0, 0, 0, 0)
    bench.check(known, "outputs not at their reset values while RST_N is low")
    await bench.reset()
    bench.searches = 0
    bench.prev = None
    if await expect_lock(bench, " after reset"):
        await hold_lock(bench)
    bench.record()


@cocotb.test()
async def band_override(dut):
    bench = await begin(dut, "band_override", 2.5e-9)
    if await expect_lock(bench):
        band = bench.out.B
        searches = bench.searches
        await bench.write(A_BAND, band)
        await bench.write(A_CTRL, CTRL_EN | CTRL_OVERRIDE | CTRL_RECAL)
        n = await bench.run_until(lambda o: o.LOCK == 1, LOCK_LIMIT)
        bench.check(n is not None, "no lock on the band written to BAND")
        bench.check(bench.out.B == band, f"band {bench.out.B} where BAND holds {band}")
        bench.check(bench.searches == searches, "a search under OVERRIDE")
        bench.check(await bench.read(A_BAND) == band, "BAND reads back another band")
        status = await bench.read(A_STATUS)
        bench.check(status & 1 == 1 and status >> 4 == 3, f"STATUS {status:#04x} where locked is due")
        bench.note(f"relock on band {band} under OVERRIDE in {n} cycles")
    bench.record()
