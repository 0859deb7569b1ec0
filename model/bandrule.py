"""Band choice of the moltap line: search at the slow edge, then centring on VSTAR.

One rule serves the logic, the line bench and the loop bench. A reading of band k at a preset
is late when the line's delay T(k, V) is at least Tp (the logic reads D8 late, or D4 not done).
VCTRL higher means a faster line; VREFL < VSTAR < VREFH and VQH = (VSTAR + VREFH) / 2.

1. Band 0 late at VREFH: the period is shorter than the line reaches (OOR_SHORT).
2. Search at VREFL: band 0, then probes 1, 2, 4, ... up to the top band until the first late
   reading, then binary search between the last early probe and it for k0, the lowest band
   late at VREFL. No late reading up to the top band: the period is longer than the line
   reaches (OOR_LONG).
3. Centring: k1 is the first band from k0 upward that is late at VSTAR (the top band if none).
   If k1 > k0 and band k1 is late at VQH as well, the band is k1 - 1, else k1.

No probe lies beyond twice a band already read early, so a reading modulo 2Tp cannot alias
the search onto 3Tp.
"""

from __future__ import annotations

from typing import Callable, NamedTuple

PRESETS = ("VREFL", "VSTAR", "VQH", "VREFH")


class BandChoice(NamedTuple):
    band: int | None
    status: str              # "ok", "oor_short" or "oor_long"
    reads: tuple             # (band, preset, late) in the order read


def choose_band(read: Callable[[int, str], bool], top: int) -> BandChoice:
    """Apply the band rule with read(k, preset) -> late; top is the highest band code."""
    if top < 1:
        raise ValueError(f"the top band must be at least 1, got {top}")
    log = []

    def late(k, where):
        if where not in PRESETS:
            raise ValueError(f"unknown preset {where!r}")
        answer = bool(read(k, where))
        log.append((k, where, answer))
        return answer

    # range check at the fast edge
    if late(0, "VREFH"):
        return BandChoice(None, "oor_short", tuple(log))

    # probes 1, 2, 4, ... at the slow edge
    if late(0, "VREFL"):
        k0 = 0
    else:
        early, probe = 0, 1
        while not late(probe, "VREFL"):
            if probe == top:
                return BandChoice(None, "oor_long", tuple(log))
            early, probe = probe, min(2 * probe, top)
        while probe - early > 1:
            mid = (early + probe) // 2
            if late(mid, "VREFL"):
                probe = mid
            else:
                early = mid
        k0 = probe

    # centring on VSTAR
    k1 = k0
    while k1 < top and not late(k1, "VSTAR"):
        k1 += 1
    if k1 > k0 and late(k1, "VQH"):
        return BandChoice(k1 - 1, "ok", tuple(log))
    return BandChoice(k1, "ok", tuple(log))


def table_reader(delays: dict, tp: float) -> Callable[[int, str], bool]:
    """read(k, preset) from a table {preset: sequence of T(k) in s}; VQH may be left out when
    VSTAR and VREFH are given, and is then the mean of their delays (a straight line between)."""
    if tp <= 0:
        raise ValueError("tp must be positive")

    def read(k, where):
        if where == "VQH" and "VQH" not in delays:
            t = 0.5 * (delays["VSTAR"][k] + delays["VREFH"][k])
        else:
            t = delays[where][k]
        return t >= tp

    return read
