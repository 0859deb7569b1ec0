"""Closed-loop harness of the logic bench: the RTL on one side, the phase-domain model on the other."""

from __future__ import annotations

import json
import os
import sys
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import linetable  # noqa: E402
from model.bandrule import choose_band, table_reader  # noqa: E402

PRESETS = ("VREFL", "VSTAR", "VQH", "VREFH")
S_PROBE, S_TRACK, S_LOCKED, S_HOPDROP, S_STBY, S_WAKE, S_OOR, S_DROP, S_TRIPPED = range(1, 10)
A_CTRL, A_BAND, A_STATUS, A_LOCKCFG = 0, 1, 2, 3
CTRL_EN, CTRL_STBY, CTRL_RECAL, CTRL_HOP_EN, CTRL_OVERRIDE = 1, 2, 4, 8, 16
OUTPUTS = ("B", "PRE", "PRESEL", "SHARE_EN", "LINE_EN", "LOCK", "OOR_SHORT", "OOR_LONG",
           "HOP_REQ", "STATE", "HOST_ACK", "HOST_RDATA")

# model of the analog part
SHARE_B = 0.0147          # share ratio at tt (share bench)
ROOT_TARGET = 0.62        # the amp slope follows the band code so that r stays near here
AMP_LO, AMP_HI = 0.10, 1.10
V_MIN, V_MAX = 0.0, 1.2
LOCK_SLACK = 12           # cycles LOCK may lag the line leaving the window (loss-of-lock count)

# the RTL's defaults
SYNC_CYCLES = 2
TRIP_COUNT = 2


class Outputs:
    def __init__(self, values: dict):
        self.__dict__.update(values)


class Bench:
    def __init__(self, dut, table: linetable.LineTable, tp: float, name: str):
        self.dut = dut
        self.table = table
        self.tp = tp
        self.name = name
        self.scale = 1.0
        self.v = table.vstar
        self.droop = 0.0                  # V/s while nothing drives VCTRL
        self.stby_pin = 0
        self.reads = {"D4": False, "D7": False, "D8": False, "D9": True}
        self.trip_run = 0                 # cycles in a row that HI or LO has been driven high
        self.since_launch = 0
        self.ref_cycle = 0
        self.cycle = 0
        self.failures: list = []
        self.notes: list = []
        self.prev = None
        self.lock_bad = 0
        self.hops = 0
        self.searches = 0
        self.lock_rises = 0
        self.band_moves_locked = 0
        self.hop_req_seen = False
        self.oor_seen = False
        self.stby_from = None             # (STATE, B, PRESEL) when standby was last entered
        self.hop_log: list = []
        self.search_probes: set = set()
        self.search_early = 0
        self.slopes: dict = {}
        self.out = None

    # ---- checks

    def check(self, condition: bool, message: str) -> bool:
        if not condition and message not in self.failures:
            self.failures.append(message)
        return bool(condition)

    def note(self, text: str) -> None:
        self.notes.append(text)

    # ---- the model of the analog part

    def line_delay(self, band: int | None = None, v: float | None = None) -> float:
        band = self.out.B if band is None else band
        v = self.v if v is None else v
        return self.table.delay(band, min(max(v, V_MIN), V_MAX), self.scale)

    def loop_for(self, band: int) -> linetable.Loop:
        key = (band, self.tp)
        if key not in self.slopes:
            s = linetable.slope_for_root(self.table, band, self.tp, SHARE_B, ROOT_TARGET)
            self.slopes[key] = linetable.Loop(B=SHARE_B, S=s, v_star=self.table.vstar,
                                              amp_lo=AMP_LO, amp_hi=AMP_HI)
        return self.slopes[key]

    def analog(self, o: Outputs) -> None:
        running = bool(o.LINE_EN) and not self.stby_pin
        for _ in range(4):
            if o.PRE:
                self.v = linetable.settle_preset(self.v, self.table.preset(PRESETS[o.PRESEL]),
                                                 self.tp, self.table.preset_tau)
            elif running and o.SHARE_EN and self.since_launch >= 2:
                e = linetable.phase_error(self.line_delay(o.B), self.tp)
                self.v = self.loop_for(o.B).update(self.v, e)
            else:
                self.v += self.droop * self.tp
            if running:
                self.since_launch += 1
                if self.ref_cycle % 2 == 0:
                    self.reads = linetable.flop_reads(self.line_delay(o.B), self.tp, self.table.flop_offset)
            else:
                self.since_launch = 0
            self.ref_cycle += 1

    def drive_inputs(self) -> None:
        d = self.dut
        d.D4.value = int(self.reads["D4"])
        d.D7.value = int(self.reads["D7"])
        d.D8.value = int(self.reads["D8"])
        d.D9.value = int(self.reads["D9"])
        hi, lo = self.v > self.table.vrefh, self.v < self.table.vrefl
        d.HI.value = int(hi)
        d.LO.value = int(lo)
        self.trip_run = self.trip_run + 1 if (hi or lo) else 0
        d.STBY.value = self.stby_pin

    # ---- outputs and monitors

    def sample(self) -> Outputs:
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.check(False, f"output {name} unknown at cycle {self.cycle}")
                values[name] = 0
            else:
                values[name] = int(value)
        return Outputs(values)

    def in_true_window(self) -> bool:
        return linetable.in_lock_window(self.line_delay(), self.tp)

    def monitor(self, o: Outputs) -> None:
        p = self.prev
        self.check(not (o.LOCK and o.PRE), "LOCK high while PRE loads VCTRL")
        self.check(not (o.LOCK and o.HOP_REQ), "LOCK and HOP_REQ high together")
        self.check(not (o.LOCK and self.trip_run >= SYNC_CYCLES + TRIP_COUNT),
                   "LOCK held through a lasting window trip")
        if p is not None:
            if o.B != p.B and (o.LOCK or p.LOCK):
                self.check(False, "LOCK high through a band change")
            if o.STATE == S_HOPDROP and p.STATE != S_HOPDROP:
                self.hops += 1
                self.hop_log.append([o.B, None])
            if self.hop_log and self.hop_log[-1][1] is None and o.STATE == S_TRACK:
                self.hop_log[-1][1] = o.B
            if o.LOCK and not p.LOCK:
                self.lock_rises += 1
            if o.STATE == S_STBY and p.STATE != S_STBY:
                self.stby_from = (p.STATE, p.B, p.PRESEL)
            start = o.PRE and o.B == 0 and o.PRESEL == 3 and o.STATE == S_PROBE
            # a range-check probe held in standby and repeated after the wake is not a new search
            resumed = p.STATE == S_STBY and self.stby_from == (S_PROBE, 0, 3)
            if start and not resumed and not (p.PRE and p.B == 0 and p.PRESEL == 3 and p.STATE == S_PROBE):
                self.searches += 1
                self.search_probes, self.search_early = set(), 0
        if o.STATE == S_PROBE and o.PRE and o.PRESEL == 0 and o.B not in self.search_probes:
            self.search_probes.add(o.B)
            self.check(o.B <= max(1, 2 * self.search_early),
                       "a search probe beyond twice a band read early")
            if self.line_delay(o.B, self.table.vrefl) + self.table.flop_offset < self.tp:
                self.search_early = max(self.search_early, o.B)
        if o.HOP_REQ:
            self.hop_req_seen = True
        if o.OOR_SHORT or o.OOR_LONG:
            self.oor_seen = True
        if o.LOCK and not self.in_true_window():
            self.lock_bad += 1
            self.check(self.lock_bad <= LOCK_SLACK, "LOCK high with the line out of the lock window")
        else:
            self.lock_bad = 0
        self.prev = o

    # ---- time

    @property
    def half_ps(self) -> int:
        return int(round(2 * self.tp * 1e12))

    async def step(self) -> Outputs:
        self.dut.CLK_LOGIC.value = 1
        await Timer(self.half_ps, unit="ps")
        o = self.sample()
        self.out = o
        self.monitor(o)
        self.analog(o)
        self.drive_inputs()
        self.dut.CLK_LOGIC.value = 0
        await Timer(self.half_ps, unit="ps")
        self.cycle += 1
        return o

    async def run(self, cycles: int) -> None:
        for _ in range(cycles):
            await self.step()

    async def run_until(self, condition, limit: int):
        for n in range(limit):
            o = await self.step()
            if condition(o):
                return n + 1
        return None

    async def stop_clock(self, seconds: float) -> None:
        """Hold CLK_LOGIC low; VCTRL drifts at the droop rate meanwhile."""
        self.v += self.droop * seconds
        self.drive_inputs()
        await Timer(int(round(seconds * 1e12)), unit="ps")

    async def reset(self, cycles: int = 4) -> None:
        d = self.dut
        d.RST_N.value = 0
        d.HOST_REQ.value = 0
        d.HOST_WE.value = 0
        d.HOST_ADDR.value = 0
        d.HOST_WDATA.value = 0
        self.drive_inputs()
        d.CLK_LOGIC.value = 0
        await Timer(self.half_ps, unit="ps")
        # a reset moves every output at once: the monitor starts afresh
        self.prev = None
        await self.run(cycles)
        d.RST_N.value = 1
        await self.run(1)

    # ---- host register port

    async def access(self, addr: int, data: int | None) -> int:
        d = self.dut
        d.HOST_ADDR.value = addr
        d.HOST_WE.value = int(data is not None)
        d.HOST_WDATA.value = 0 if data is None else data
        d.HOST_REQ.value = 1
        got = await self.run_until(lambda o: o.HOST_ACK == 1, 20)
        self.check(got is not None, "no acknowledge from the register port")
        value = self.out.HOST_RDATA
        d.HOST_REQ.value = 0
        d.HOST_WE.value = 0
        got = await self.run_until(lambda o: o.HOST_ACK == 0, 20)
        self.check(got is not None, "acknowledge stuck high")
        return value

    async def write(self, addr: int, data: int) -> None:
        await self.access(addr, data)

    async def read(self, addr: int) -> int:
        return await self.access(addr, None)

    # ---- expectations

    def rule_choice(self, tp: float | None = None):
        tp = self.tp if tp is None else tp
        # the rule on what the lock flops read: each delay moved by the flops' offset
        offset = self.table.flop_offset
        delays = {p: [self.table.delay(k, self.table.preset(p), self.scale) + offset
                      for k in range(self.table.bands)] for p in PRESETS}
        return choose_band(table_reader(delays, tp), self.table.bands - 1)

    def lock_position(self) -> float:
        half = 0.5 * (self.table.vrefh - self.table.vrefl)
        return (self.v - self.table.vstar) / half

    def error_ps(self) -> float:
        return linetable.phase_error(self.line_delay(), self.tp) * 1e12

    def record(self, extra: str = "") -> None:
        path = os.environ.get("MOLTAP_RESULTS")
        line = {"case": self.name, "failures": self.failures, "hops": self.hops,
                "searches": self.searches, "notes": self.notes + ([extra] if extra else [])}
        if path:
            with open(path, "a") as f:
                f.write(json.dumps(line) + "\n")
        status = "pass" if not self.failures else "FAIL: " + "; ".join(self.failures)
        print(f"case {self.name}: {status} | " + "; ".join(line["notes"]), flush=True)
