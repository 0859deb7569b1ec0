#!/usr/bin/env python3
"""Line supply current at one band

Usage: python3 tools/line_power.py --corner tt --band 63 --fref-mhz 200 [--out DIR]

Runs the circuit of benches/band.sp (the line alone, every tap loaded by its next stage) with
dl_line on a supply of its own, VCTRL at the window's VSTAR and the launch at the reference
rate, and prints the line's mean supply current and power over two launch periods after four.
Cells come from build/cells (make netlists); models from $PDK_ROOT.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.spicerun import set_params  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 105, 1.14),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40, 1.26),
}


def header(pdk, corner, fref_mhz):
    mos, res, cap, hbt, dio, temp, vdd = CORNERS[corner]
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}", f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerDIO.lib {dio}", f".temp {temp}", f".param vdd={vdd}",
        f".param fref_mhz={fref_mhz}",
        f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--fref-mhz", type=float, default=200.0)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "line_power")
    args = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("line_power: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        print("line_power: no netlists in build/cells (make netlists)", file=sys.stderr)
        return 1

    # the band deck's circuit, its line on a supply of its own
    text = (ROOT / "benches" / "band.sp").read_text().replace("$ROOT", str(ROOT))
    circuit = text[: text.lower().find("\n.control")]
    circuit = set_params(circuit, bcode=args.band)
    line = [ln for ln in circuit.splitlines() if ln.startswith("XSL ")]
    if len(line) != 1 or not line[0].endswith(" VDD 0 dl_line"):
        print("line_power: benches/band.sp has no 'XSL ... VDD 0 dl_line' line", file=sys.stderr)
        return 1
    circuit = circuit.replace(line[0], line[0][: -len(" VDD 0 dl_line")] + " VDDL 0 dl_line\nVDDL VDDL 0 {vdd}")
    tp = 1e-6 / args.fref_mhz
    t1, t2 = 8 * tp, 12 * tp
    body = circuit.splitlines()
    deck = "\n".join(body[:1] + [header(pdk, args.corner, args.fref_mhz)]
                     + [f".include {f}" for f in cells] + body[1:]) + f"""
.control
set num_threads=1
op
let vsv = v(vs)
echo "vstar $&vsv"
alter vvc dc = $&vsv
tran 10p {t2:.6e} 0 {tp / 50:.6e}
meas tran iline AVG i(vddl) FROM={t1:.6e} TO={t2:.6e}
echo "line_current $&iline"
.endc
.end
"""
    args.out.mkdir(parents=True, exist_ok=True)
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (args.out / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/r3_cmc.osdi'\n")
    name = f"power_{args.corner}_b{args.band}_{args.fref_mhz:g}"
    (args.out / f"{name}.sp").write_text(deck)
    print(f"line_power: {args.corner}, band {args.band}, {args.fref_mhz:g} MHz, in {args.out}", flush=True)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=args.out, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (args.out / f"{name}.log").write_text(out)
    got = dict(re.findall(r"^(vstar|line_current) (\S+)\s*$", out, re.M))
    bad = [ln for ln in out.splitlines() if re.search(r"\berror\b|timestep too small|aborted", ln, re.I)]
    if proc.returncode != 0 or bad or len(got) != 2:
        print(f"line_power: ngspice failed (exit {proc.returncode}): {'; '.join(bad[:3])}", file=sys.stderr)
        return 1
    vdd = CORNERS[args.corner][6]
    amps = -float(got["line_current"])
    print(f"vstar {float(got['vstar']):.4f} V  line current {amps * 1e6:.1f} uA  power {amps * vdd * 1e3:.4f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
