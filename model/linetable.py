"""Line table, lock flops and VCTRL updates for the logic bench.

A line table holds, for every band k, the line's delay TAP0 -> TAP8 at VREFH and at VREFL as
the line bench prints them. Between the two the delay is interpolated log-linearly in VCTRL
(ln T straight in V); outside the window the same straight line is extrapolated, which is a
guess that only the loop's excursions past the window edges use.

The lock flops are clocked by TAP0 through lockdet's clock inverters and read the line's delay
modulo 2 Tp, because the line is launched on alternate phases: a flop reads high (late, or not
done) when its tap's edge, moved by the flops' offset, has not arrived by the next TAP0 edge. The
offset is ITAP8's path beyond TAP8's plus the flops' setup less their clock delay, as the probe
bench measures it at the table's corner. The table also carries the time constant with which PRE
loads VCTRL from a new preset, from transistor runs at its corner and crossings.
"""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np

from model import pdmodel

REQUIRED_KEYS = ("corner", "vrefl_v", "vstar_v", "vrefh_v", "flop_offset_s", "preset_tau_s")
COLUMNS = ["band", "delay_at_vrefh_s", "delay_at_vrefl_s"]


@dataclasses.dataclass(frozen=True)
class LineTable:
    corner: str
    vrefl: float
    vstar: float
    vrefh: float
    t_vrefh: tuple
    t_vrefl: tuple
    flop_offset: float
    preset_tau: float
    header: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        if not self.vrefl < self.vstar < self.vrefh:
            raise ValueError(f"window must satisfy VREFL < VSTAR < VREFH, got "
                             f"{self.vrefl}, {self.vstar}, {self.vrefh}")
        if len(self.t_vrefh) != len(self.t_vrefl) or len(self.t_vrefh) < 2:
            raise ValueError("a line table needs the same number of bands, at least 2, at both edges")
        if not (math.isfinite(self.flop_offset) and abs(self.flop_offset) < 1e-9):
            raise ValueError(f"the flop offset must lie within 1 ns, got {self.flop_offset}")
        if not (math.isfinite(self.preset_tau) and 0 < self.preset_tau < 1e-6):
            raise ValueError(f"the preset time constant must lie between 0 and 1 us, got {self.preset_tau}")
        bands = len(self.t_vrefh)
        if bands & (bands - 1):
            raise ValueError(f"the band count must be a power of two, got {bands}")
        for k, (th, tl) in enumerate(zip(self.t_vrefh, self.t_vrefl)):
            if not (math.isfinite(th) and math.isfinite(tl) and 0 < th < tl):
                raise ValueError(f"band {k}: the delay at VREFH must be positive and below the "
                                 f"delay at VREFL, got {th} and {tl}")

    @property
    def bands(self) -> int:
        return len(self.t_vrefh)

    @property
    def nb(self) -> int:
        return self.bands.bit_length() - 1

    @property
    def vqh(self) -> float:
        return 0.5 * (self.vstar + self.vrefh)

    def preset(self, name: str) -> float:
        values = {"VREFL": self.vrefl, "VSTAR": self.vstar, "VQH": self.vqh, "VREFH": self.vrefh}
        if name not in values:
            raise ValueError(f"unknown preset {name!r}")
        return values[name]

    def delay(self, k: int, v: float, scale: float = 1.0) -> float:
        """T(k, V) in s; scale multiplies the whole line (a temperature or supply drift)."""
        if not 0 <= k < self.bands:
            raise ValueError(f"band {k} outside 0..{self.bands - 1}")
        if not math.isfinite(v):
            raise ValueError(f"VCTRL must be finite, got {v}")
        share = (v - self.vrefh) / (self.vrefl - self.vrefh)
        log_t = math.log(self.t_vrefh[k]) + share * (math.log(self.t_vrefl[k]) - math.log(self.t_vrefh[k]))
        return scale * math.exp(log_t)

    def k_dl(self, k: int, v: float, scale: float = 1.0) -> float:
        """|dT/dV| in s/V."""
        slope = (math.log(self.t_vrefl[k]) - math.log(self.t_vrefh[k])) / (self.vrefh - self.vrefl)
        return self.delay(k, v, scale) * slope

    def voltage_for(self, k: int, t: float, scale: float = 1.0) -> float:
        """The VCTRL at which band k has delay t (the inverse of delay)."""
        if t <= 0:
            raise ValueError("the delay must be positive")
        lh, ll = math.log(self.t_vrefh[k]), math.log(self.t_vrefl[k])
        share = (math.log(t / scale) - lh) / (ll - lh)
        return self.vrefh + share * (self.vrefl - self.vrefh)

    def delays_at(self, preset: str) -> list:
        v = self.preset(preset)
        return [self.delay(k, v) for k in range(self.bands)]


def load(path) -> LineTable:
    """Read a line table written by tools/line_table.py."""
    path = Path(path)
    header, rows, columns = {}, [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            key, sep, value = text[1:].partition(":")
            if sep:
                header[key.strip()] = value.strip()
            continue
        fields = [f.strip() for f in text.split(",")]
        if columns is None:
            if fields != COLUMNS:
                raise ValueError(f"{path}:{number}: expected the columns {COLUMNS}, got {fields}")
            columns = fields
            continue
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields, got {len(fields)}")
        try:
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
        except ValueError as err:
            raise ValueError(f"{path}:{number}: unreadable row {text!r}") from err
    missing = [k for k in REQUIRED_KEYS if k not in header]
    if missing or columns is None:
        raise ValueError(f"{path}: missing header keys {missing} or the column line")
    if [r[0] for r in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: bands must run 0, 1, 2, ... without a gap")
    try:
        offset = float(header["flop_offset_s"])
        tau = float(header["preset_tau_s"])
    except ValueError as err:
        raise ValueError(f"{path}: unreadable flop_offset_s or preset_tau_s") from err
    return LineTable(corner=header["corner"], vrefl=float(header["vrefl_v"]),
                     vstar=float(header["vstar_v"]), vrefh=float(header["vrefh_v"]),
                     t_vrefh=tuple(r[1] for r in rows), t_vrefl=tuple(r[2] for r in rows),
                     flop_offset=offset, preset_tau=tau, header=header)


# ---- Lock flops ------------------------------------------------------------------------------


def flop_reads(t_line: float, tp: float, offset: float = 0.0) -> dict:
    """D4, D7, D8, D9 for a line delay t_line (TAP0 -> TAP8): True where the tap's edge, moved by the
    flops' offset, has not arrived by the next TAP0 edge, read modulo 2 Tp."""
    if not (t_line > 0 and tp > 0):
        raise ValueError("the line delay and Tp must be positive")
    if not (math.isfinite(offset) and abs(offset) < tp):
        raise ValueError(f"the flop offset must lie within a period, got {offset}")
    reads = {}
    for tap in (4, 7, 8, 9):
        reads[f"D{tap}"] = math.fmod(tap * t_line / 8.0 + offset, 2.0 * tp) >= tp
    return reads


def late(t_line: float, tp: float, offset: float = 0.0) -> bool:
    """The logic's late reading: D8 late or D4 not done."""
    reads = flop_reads(t_line, tp, offset)
    return reads["D8"] or reads["D4"]


def in_lock_window(t_line: float, tp: float) -> bool:
    """The true lock window, not modulo 2 Tp: TAP7 before the next TAP0 edge, TAP9 after it."""
    if not (t_line > 0 and tp > 0):
        raise ValueError("the line delay and Tp must be positive")
    return 7.0 * t_line / 8.0 < tp <= 9.0 * t_line / 8.0


def phase_error(t_line: float, tp: float) -> float:
    """e = t(TAP8, n) - t(TAP0, n+1) as the sampler sees it, wrapped into [-Tp, Tp)."""
    return math.fmod(t_line, 2.0 * tp) - tp


# ---- VCTRL --------------------------------------------------------------------------------


@dataclasses.dataclass
class Loop:
    """The sampler and share of the phase-domain model, with the attributes that
    pdmodel.held_level and pdmodel.share read."""

    B: float
    S: float
    v_star: float
    amp_lo: float
    amp_hi: float

    def update(self, v_prev: float, e: float) -> float:
        """One share: V[n] = (1 - B) V[n-1] + B clip(V* + S e)."""
        return pdmodel.share(self, v_prev, pdmodel.held_level(self, e))


def slope_for_root(table: LineTable, k: int, tp: float, B: float, r: float, scale: float = 1.0) -> float:
    """The amp slope S that puts the root 1 - B (A + 1) at r where band k locks to tp.

    The product scales S with the band code (R23); the bench does the same per band."""
    v = table.voltage_for(k, tp, scale)
    v = min(max(v, table.vrefl), table.vrefh)
    a = (1.0 - r) / B - 1.0
    s = a / table.k_dl(k, v, scale)
    if abs(pdmodel.root(s * table.k_dl(k, v, scale), B) - r) > 1e-9:
        raise ValueError("slope_for_root: root does not come back")
    return s


def settle_preset(v: float, target: float, dt: float, tau: float) -> float:
    """VCTRL loaded from a preset through the preset buffer (first order, time constant tau)."""
    if dt < 0 or tau <= 0:
        raise ValueError("dt must not be negative and tau must be positive")
    return target + (v - target) * float(np.exp(-dt / tau))
