"""Post-processing of the line bench: prints the line figures as 'name = number'.
Runs in the project's root after each run of benches/line.sp; reads $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linefig, measure  # noqa: E402

NAMES = ["clk_in", "launch", "tap0", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7",
         "tap8", "sp8", "sp8b"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    bands, final, nominal = linefig.parse_log((run / "run.log").read_text())
    band, vctrl, delay, tp = final
    t, w = measure.read_wrdata(run / "line_final.txt", NAMES)
    t_start = 1.2e-9 + 2 * tp          # after the first rising and falling launches
    taps = [w[f"tap{i}"] for i in range(9)]
    print(f"line: band {band} at VCTRL {vctrl:.4f} V gives {delay*1e9:.4f} ns for Tp {tp*1e9:.4f} ns")
    print(f"spacing_err_pct = {linefig.spacing_err_pct(t, taps, tp, t_start):.3f}")
    print(f"phase_skew_ps = {linefig.phase_skew_ps(t, w['clk_in'], w['launch'], w['tap8'], w['sp8'], w['sp8b'], t_start):.3f}")
    if nominal:
        for k in sorted(bands):
            print(f"line: band {k:2d} {bands[k][0]*1e9:.3f} ns at VREFH, {bands[k][1]*1e9:.3f} ns at VREFL")
        for name, value in linefig.band_figures(bands).items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
