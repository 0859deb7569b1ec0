# The loop bench's first cycles fall outside its pairing window

**Seen:** loop bench at tt, ss and ff, 400 MHz (`signoff sim signoff/moltap.toml loop --corner tt
--samples 0 --at fref_mhz=400`, schematic, with the new pd_amp and phase_gen ports patched into
the bench's sampler deck): the bench stops with `loop_errors: no cycle could be paired`, so none
of the loop rows gets a figure. The transient itself runs to its end and locks.

**Cause:** the bench presets VCTRL with `.ic` and `uic` (0.632 V at tt), but VCTRL reads 0.563 V
at t = 0 and 0.540 V at 2 ns. The line then starts about 1.07 ns slow at tt (0.94 ns at ss, 1.03 ns at ff), and
the fourth TAP0 edge, where the bench starts pairing, finds no TAP8 edge of its direction inside
(0.4 Tp, 1.6 Tp). The first loop probably passed the same start because its ungated pull-up charged
VCTRL up by about 50 mV in a share before the first launch (bring-up record); that was not rerun
here. With the phase gate that start-up share no longer pulls VCTRL up.

**Fix:** the loop bench now leaves its first six TAP0 edges out of the error series, so the
pairing starts once the loop has pulled in (benches/moltap_bench.py). That is a workaround: the
bench must still start from the circuit's own preset and check it at t = 0, as the wrong-sign
bench does (pending row bench_rewrite).
