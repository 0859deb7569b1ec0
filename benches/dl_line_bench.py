"""dl_line bench (signoff/dl_line.toml, bench line): tp_lo_ns of the line alone

The window comes from the bias block, and band 0 is read once at VREFH on the circuit of
benches/band.sp, with the moltap line bench's checks (VCTRL and the band code at the launch, the
run's end). Band 0 is the fastest band, so its delay there is min_k T(k, VREFH) (linefig.band_figures)
and one read a corner is enough (design review, R40). dl_line comes from $SIGNOFF_NETLIST, extracted
or from the schematic; a netlist that does not define it fails the bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line_bench  # noqa: E402
from model import linefig, spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def main():
    try:
        c = spicerun.Corner()
        c.need("dl_line")
        vrefl, vstar, _, vrefh, nominal = line_bench.window(c)
        print(f"window: vrefl {vrefl:.6f} vstar {vstar:.6f} vrefh {vrefh:.6f} nominal {int(nominal)} tp {c.tp:.6e}")
        alone = line_bench.LineAlone(c, spicerun.band_bits())
        d = alone.delay(0, vrefh)
        print(f"band 0 delay_at_vrefh {d:.6e} ({alone.runs} line-alone runs, {alone.short_misses} early stops run again)")
        print(f"tp_lo_ns = {linefig.tp_lo_band0(d):.4f}")
    except (MeasureError, ValueError, OSError) as err:
        print(f"dl_line_bench: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
