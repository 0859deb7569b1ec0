"""Power of each block of moltap at a held VCTRL"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.split_run import Run  # noqa: E402
from model import measure, spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "split.sp"
TOP = ROOT / "spice" / "moltap.spice"

# block groups by instance
KIT = "kit cells (XAEN, XFD0, XL91..XL93, XL01..XL03)"
GROUPS = {"XREF": "ref_buf", "XDIV": "div2 (2)", "XDIVL": "div2 (2)", "XPG": "phase_gen", "XDL": "dl_line",
          "XAMPA": "pd_amp (4)", "XAMPB": "pd_amp (4)", "XAMPRA": "pd_amp (4)", "XAMPRB": "pd_amp (4)",
          "XCS": "cs_filter", "XBIAS": "bias", "XWIN": "vwin", "XLD": "lockdet (with XLDCK1, XLDCK2)",
          "XLDCK1": "lockdet (with XLDCK1, XLDCK2)", "XLDCK2": "lockdet (with XLDCK1, XLDCK2)",
          **{name: KIT for name in ("XAEN", "XFD0", "XL91", "XL92", "XL93", "XL01", "XL02", "XL03")}}
PERIODS = 2


def deck(blocks, params):
    """The split deck with moltap's blocks each on a supply probe and the IP's pin on one more, and
    the probes' currents written after the run."""
    text = spicerun.deck_text(DECK, params)
    include = f".include {TOP}"
    if include not in text or "VCTRL VDD 0 moltap" not in text or "\n.endc" not in text:
        raise MeasureError(f"{DECK.name} no longer has the lines this tool rewrites")
    text = text.replace(include, ".include moltap_blocks.spice")
    text = text.replace("VCTRL VDD 0 moltap", "VCTRL VDD_IP 0 moltap\nVIP VDD VDD_IP 0")
    probes = " ".join(["i(vip)"] + [f"i(v.xdut.vp_{b.lower()})" for b in blocks])
    return text.replace("\n.endc", f"\nwrdata power.txt {probes}\n.endc", 1)


def main(argv):
    ap = argparse.ArgumentParser(description="each block's share of moltap's power at a held VCTRL")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--fref", type=float, default=400.0, help="reference frequency (MHz)")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vc", type=float, required=True, help="VCTRL (V), such as the loop bench's lock")
    ap.add_argument("--line", help="a netlist that defines dl_line (build/line/dl_line.spice); without it, the schematic")
    ap.add_argument("--out", required=True, help="run folder")
    a = ap.parse_args(argv)
    try:
        run = Run(a.corner, a.fref, a.out, a.line)
        text, blocks = spicerun.split_supply(TOP.read_text(), "moltap", include_dir=TOP.parent)
        unknown = [b for b in blocks if b not in GROUPS]
        if unknown:
            raise MeasureError(f"no group for moltap's instances {unknown}")
        (run.dir / "moltap_blocks.spice").write_text(text)
        params = {"vc": f"{a.vc:.6f}", "bcode": a.band, "rvc": "100"}
        print(f"power_split: {a.corner} {a.fref:g} MHz band {a.band} VCTRL {a.vc:.4f} V in {a.out}, "
              f"sharing off, {len(blocks)} blocks", flush=True)
        spicerun.run_deck(run, "power", deck(blocks, params))
        names = ["ip"] + blocks
        t, w = measure.read_wrdata(run.dir / "power.txt", names)
        tp = 1e-6 / a.fref
        t_end = t[-1]
        t0 = t_end - PERIODS * 2 * tp
        if t0 <= 0:
            raise MeasureError(f"the run is {t_end:.4g} s long, shorter than {PERIODS * 2} periods")
        total = run.vdd * measure.mean_current(t, w["ip"], t0, t_end) * 1e3
        groups = {}
        for b in blocks:
            groups[GROUPS[b]] = groups.get(GROUPS[b], 0.0) + run.vdd * measure.mean_current(t, w[b], t0, t_end) * 1e3
        for group, mw in groups.items():
            print(f"{group}: {mw:.4f} mW ({mw / total * 100:.1f} %)")
        print(f"ip_mw = {total:.4f} (blocks add up to {sum(groups.values()):.4f})")
        if abs(sum(groups.values()) - total) > 5e-3 * total:
            raise MeasureError("the blocks do not add up to the IP's pin within 0.5 %")
    except (MeasureError, OSError) as err:
        print(f"power_split: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
