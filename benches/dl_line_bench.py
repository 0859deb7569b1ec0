"""dl_line bench: band 0 at VREFH on the line alone"""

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
