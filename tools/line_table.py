#!/usr/bin/env python3
"""Line table from the line bench's log.

Usage: python3 tools/line_table.py RUN_LOG --corner tt --flop-offset-ps X --flop-source TEXT
       --preset-tau-ns T --preset-source TEXT [--out tests/cases/line_table_tt.csv]

RUN_LOG is the command.log that `signoff sim signoff/moltap.toml line --corner CORNER --samples 0`
leaves under build/signoff/. The table holds each band's delay at VREFH and VREFL and the
window's presets; the logic bench interpolates between them (model/linetable.py). The lock
flops' offset (ITAP8's path beyond TAP8's plus the flops' setup less their clock delay) comes
from the probe bench's period sweep named by --flop-source, and the preset's time constant (VCTRL
loaded through PRE from a new PRESEL) from the settling runs named by --preset-source.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linefig  # noqa: E402
from model.measure import MeasureError  # noqa: E402

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
WINDOW = re.compile(rf"^window: vrefl {NUMBER} vstar {NUMBER} vrefh {NUMBER} nominal (\d) tp {NUMBER}\s*$")


def parse(text: str) -> dict:
    """The window and the band rows of one nominal run; raises on a missing or garbled line."""
    windows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("window:"):
            m = WINDOW.match(line)
            if not m:
                raise ValueError(f"unreadable window line: {line!r}")
            windows.append(m)
    try:
        bands = linefig.parse_band_lines(text)
    except MeasureError as err:
        raise ValueError(str(err)) from None
    if len(windows) != 1:
        raise ValueError(f"expected one window line, found {len(windows)}")
    w = windows[0]
    if w.group(4) != "1":
        raise ValueError("the run is not nominal (a mismatch sample has no band table)")
    count = len(bands)
    if count < 2 or count & (count - 1) or sorted(bands) != list(range(count)):
        raise ValueError(f"bands must run 0 .. 2^NB - 1 without a gap, found {sorted(bands)}")
    vrefl, vstar, vrefh = float(w.group(1)), float(w.group(2)), float(w.group(3))
    if not vrefl < vstar < vrefh:
        raise ValueError(f"window out of order: vrefl {vrefl} vstar {vstar} vrefh {vrefh}")
    for k, (th, tl) in bands.items():
        if not 0 < th < tl:
            raise ValueError(f"band {k}: delay at VREFH {th} must be positive and below VREFL's {tl}")
    return {"vrefl": vrefl, "vstar": vstar, "vrefh": vrefh, "tp": float(w.group(5)),
            "bands": [bands[k] for k in range(count)]}


def render(table: dict, corner: str, flop_offset: float, flop_source: str, preset_tau: float,
           preset_source: str) -> str:
    if not (abs(flop_offset) < 1e-9 and flop_source.strip() and "\n" not in flop_source):
        raise ValueError("the flop offset must lie within 1 ns and name its run on one line")
    if not (0 < preset_tau < 1e-6 and preset_source.strip() and "\n" not in preset_source):
        raise ValueError("the preset time constant must lie between 0 and 1 us and name its run on one line")
    lines = [
        f"# moltap line table, corner {corner}: written by tools/line_table.py, do not edit",
        f"# run: signoff sim signoff/moltap.toml line --corner {corner} --samples 0 (dl_line extracted, nominal)",
        f"# corner: {corner}",
        f"# bands: {len(table['bands'])}",
        f"# vrefl_v: {table['vrefl']:.6f}",
        f"# vstar_v: {table['vstar']:.6f}",
        f"# vrefh_v: {table['vrefh']:.6f}",
        f"# run_tp_s: {table['tp']:.6e}",
        f"# flop_offset_s: {flop_offset:.3e}",
        f"# flop_offset_from: {flop_source.strip()}",
        f"# preset_tau_s: {preset_tau:.3e}",
        f"# preset_tau_from: {preset_source.strip()}",
        "# between VREFH and VREFL the bench takes ln T as a straight line in VCTRL",
        "band,delay_at_vrefh_s,delay_at_vrefl_s",
    ]
    lines += [f"{k},{th:.6e},{tl:.6e}" for k, (th, tl) in enumerate(table["bands"])]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--flop-offset-ps", type=float, required=True,
                        help="the lock flops' offset: a tap reads late when its delay plus this reaches Tp")
    parser.add_argument("--flop-source", required=True, help="the runs that gave the offset")
    parser.add_argument("--preset-tau-ns", type=float, required=True,
                        help="the time constant of VCTRL loaded from a new preset")
    parser.add_argument("--preset-source", required=True, help="the runs that gave the time constant")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[a-z]{2}", args.corner):
        parser.error(f"corner must be a process corner name such as tt, got {args.corner!r}")
    table = parse(args.log.read_text())
    out = args.out or Path(f"tests/cases/line_table_{args.corner}.csv")
    out.write_text(render(table, args.corner, args.flop_offset_ps * 1e-12, args.flop_source,
                          args.preset_tau_ns * 1e-9, args.preset_source))
    print(f"line_table: {len(table['bands'])} bands at {args.corner} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
