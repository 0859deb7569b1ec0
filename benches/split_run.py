"""moltap split deck runner"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "split.sp"
# moltap's cells but dl_line, from their xschem netlists in build/cells
CELLS = ["ref_buf", "div2", "phase_gen", "bias", "pd_amp", "cs_filter", "vwin", "lockdet"]
# dl_line's schematic: the hand-written level over the xschem netlists of its leaf cells
LINE_SCHEMATIC = [ROOT / "spice" / "dl_line.spice"] + [ROOT / "build" / "cells" / f"{name}.spice"
                                                      for name in ("dl_stage", "tap_buf", "tap_split")]

# process, supply, temperature and passive sections of each corner
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ", "typ"),
    "ss": ("ss", 1.14, 105, "wcs", "wcs"),
    "ff": ("ff", 1.26, -40, "bcs", "bcs"),
}

PRESET_TOL_V = 2e-3
KEYS = ["d_launch", "d_np", "d_n0", "d_tap0", "line_rise", "line_fall", "tap_rise", "tap_fall",
        "e_a", "e_b", "split", "split_predicted", "es_a", "es_b", "split_sampler"]


class Run:
    """What spicerun.run_deck needs of a corner: the run folder and the preamble."""

    def __init__(self, corner, fref_mhz, folder, line=None):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        if corner not in CORNERS:
            raise MeasureError(f"unknown corner {corner!r}, need one of {', '.join(CORNERS)}")
        process, self.vdd, temp, res, cap = CORNERS[corner]
        self.dir = Path(folder)
        self.dir.mkdir(parents=True, exist_ok=True)
        models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
        osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
        (self.dir / ".spiceinit").write_text(
            f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/r3_cmc.osdi'\n")

        # collect the cell netlists that tools/netlist_cells.sh wrote, and dl_line
        parts = []
        for f in [ROOT / "build" / "cells" / f"{name}.spice" for name in CELLS] + ([] if line else LINE_SCHEMATIC):
            if not f.is_file():
                raise MeasureError(f"missing {f}: run tools/netlist_cells.sh first")
            parts.append(f.read_text())
        if line:
            parts.append(line_from(line))
        (self.dir / "cells.spice").write_text("\n".join(parts))
        self.lines = [
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{res}",
            f".lib {models}/cornerCAP.lib cap_{cap}",
            f".lib {models}/cornerHBT.lib hbt_{res}",
            f".lib {models}/cornerDIO.lib dio_{process}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {temp}",
            f".param vdd={self.vdd}",
            f".param fref_mhz={fref_mhz}",
            ".include cells.spice",
            f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ]

    def preamble(self):
        return "\n".join(self.lines)


def line_from(path):
    """dl_line's subcircuit from a netlist file that defines it, such as the cells.spice of a signoff
    run, which holds the line as Magic extracted it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    text = spicerun.subckt_text(path.read_text(), "dl_line")
    if text is None:
        raise MeasureError(f"{path} does not define dl_line")
    return text + "\n"


def figures(out, vc, tp):
    """The printed edge figures of one run (s), after checking its preset and its stop time."""
    vc0 = spicerun.grab(out, "vctrl_start", 1)[0]
    if abs(vc0 - vc) > PRESET_TOL_V:
        raise MeasureError(f"VCTRL {vc0:.4f} V at t = 0 misses its preset {vc:.4f} V")
    t_end = spicerun.grab(out, "t_end", 1)[0]
    if t_end < (0.6e-9 + 9 * tp) * (1 - 1e-9):
        raise MeasureError(f"the run ended at {t_end:.4g} s, before its stop time")
    return {k: spicerun.grab(out, k, 1)[0] for k in KEYS}


def main(argv):
    ap = argparse.ArgumentParser(description="edge balance of the open loop at a held VCTRL")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--fref", type=float, default=400.0, help="reference frequency (MHz)")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vc", type=float, required=True, help="VCTRL (V)")
    ap.add_argument("--rvc", type=float, default=100.0, help="VCTRL source resistance (ohm)")
    ap.add_argument("--out", required=True, help="run folder")
    ap.add_argument("--name", default="split")
    ap.add_argument("--line", help="a netlist that defines dl_line, such as the cells.spice of a signoff run "
                                   "(the extracted line); without it, dl_line's schematic")
    a = ap.parse_args(argv)
    try:
        run = Run(a.corner, a.fref, a.out, a.line)
        print(f"split: {a.corner} {a.fref:g} MHz band {a.band} VCTRL {a.vc:.4f} V through {a.rvc:g} ohm in {a.out}, "
              f"dl_line {'from ' + a.line if a.line else 'schematic'}", flush=True)
        text = spicerun.deck_text(DECK, {"vc": f"{a.vc:.6f}", "bcode": a.band, "rvc": f"{a.rvc:g}"})
        out = spicerun.run_deck(run, a.name, text)

        values = figures(out, a.vc, 1e-6 / a.fref)
        for k in KEYS:
            print(f"{k}_ps = {values[k] * 1e12:.2f}")
        print(f"rise_minus_fall_ps = {(values['tap_rise'] - values['tap_fall']) * 1e12:.2f}")
    except (MeasureError, OSError) as err:
        print(f"split_run: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
