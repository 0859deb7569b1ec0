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


# The delay of a band rises with the band code and falls with VCTRL, so the presets order a band's
# delays: VREFL slowest, then VSTAR, VQH and VREFH.
SPEED = {"VREFL": 0, "VSTAR": 1, "VQH": 2, "VREFH": 3}


class MonotoneReads:
    """Late or early readings of a line whose delay rises with the band and falls with VCTRL. A
    reading that the simulated ones settle through that order is inferred; any other is simulated
    by delay(k, preset) -> seconds and kept."""

    def __init__(self, delay: Callable[[int, str], float], tp: float):
        if tp <= 0:
            raise ValueError("tp must be positive")
        self.delay, self.tp = delay, tp
        self.real: dict = {}

    def read(self, k: int, where: str) -> float:
        if where not in SPEED:
            raise ValueError(f"unknown preset {where!r}")
        if (k, where) not in self.real:
            t = float(self.delay(k, where))
            if not t > 0:
                raise ValueError(f"band {k} at {where}: delay {t!r} is not a positive time")
            self.real[(k, where)] = t
        return self.real[(k, where)]

    def known(self, k: int, where: str):
        """True or False where the simulated readings settle band k at this preset, else None."""
        for (kk, ww), t in self.real.items():
            if t >= self.tp and kk <= k and SPEED[ww] >= SPEED[where]:
                return True
            if t < self.tp and kk >= k and SPEED[ww] <= SPEED[where]:
                return False
        return None

    def late(self, k: int, where: str) -> bool:
        answer = self.known(k, where)
        return self.read(k, where) >= self.tp if answer is None else answer


def _edge(reads: MonotoneReads, where: str, lo: int, top: int, slope: float) -> None:
    """Simulate readings at one preset until the lowest late band above band lo (read early) is
    settled, or the top band reads early. Each guess is the band where a straight line through the
    nearest simulated readings reaches Tp; slope (s a band) stands in while only one is known."""
    tp = reads.tp
    while True:
        at = sorted((k, t) for (k, w), t in reads.real.items() if w == where)
        early = max(k for k, t in at if t < tp and k >= lo)
        late = [k for k, t in at if t >= tp and k > early]
        high = min(late) if late else top + 1
        if high - early <= 1 or early == top:
            return
        below = [(k, t) for k, t in at if k <= early][-1]
        above = [(k, t) for k, t in at if k >= high][:1]
        if above and above[0][1] > below[1]:
            rate = (above[0][1] - below[1]) / (above[0][0] - below[0])
        else:
            pair = [(k, t) for k, t in at if k <= early][-2:]
            rate = (pair[1][1] - pair[0][1]) / (pair[1][0] - pair[0][0]) if len(pair) == 2 else slope
        guess = below[0] + (tp - below[1]) / max(rate, 1e-15)
        k = min(max(int(guess), early + 1), high - 1, top)
        if reads.read(k, where) < tp and k + 1 < high and k < top:
            reads.read(k + 1, where)


def find_band(delay: Callable[[int, str], float], tp: float, top: int,
              growth: float = 6.0) -> tuple:
    """The band that choose_band picks, with fewer simulated readings: readings near where the
    line crosses Tp at VREFL and at VSTAR are simulated first, guessed from the delays already
    read (growth, the top band over band 0, stands in until two are known), and choose_band then
    runs on MonotoneReads, which infers what those readings settle. Band 0 at VREFH is simulated
    only where band 0 is late at VREFL. Returns the choice, whose reads are the logic's, and the
    MonotoneReads with the simulated readings."""
    if top < 1:
        raise ValueError(f"the top band must be at least 1, got {top}")
    reads = MonotoneReads(delay, tp)

    # band 0 early at VREFL settles it early at VREFH, so the range check needs no reading of its own
    if reads.read(0, "VREFL") < tp:
        _edge(reads, "VREFL", 0, top, reads.real[(0, "VREFL")] * (growth - 1) / top)
        k0 = min((k for (k, w), t in reads.real.items() if w == "VREFL" and t >= tp), default=None)
        if k0 is not None and k0 < top and reads.read(k0, "VSTAR") < tp:
            ratio = reads.real[(k0, "VSTAR")] / reads.real[(k0, "VREFL")]
            slopes = sorted((k, t) for (k, w), t in reads.real.items() if w == "VREFL")
            rate = (slopes[-1][1] - slopes[0][1]) / (slopes[-1][0] - slopes[0][0])
            _edge(reads, "VSTAR", k0, top, rate * ratio)
    return choose_band(reads.late, top), reads
