# The model and loop benches' block decks

## Seen

`benches/moltap_bench.py` built its six block decks as Python strings, so you could neither read
nor run them as decks. It also kept its own copies of the corner, the run code and the output
parsing that `model/spicerun.py` holds for the line bench.

## Fix

Each block deck is now a plain ngspice deck in `benches/`. The command sets the deck's `.param`
line, writes the few files that the deck includes next to it in the run folder, runs it there and
measures. Corner, run, error and log checks, `set_params` and `grab` come from `model/spicerun.py`.

| deck | block bench | parameters | files the command writes |
|---|---|---|---|
| `window.sp` | bias window (operating point) | none | none |
| `sampler.sp` | hold path and data path of the phase detector | `bcode`, `vc`, `tstop` | `NAME_edges.inc` |
| `share.sp` | one share onto VCTRL, then the standby droop | `bcode`, `v0`, `vheld`, `droop` | none |
| `noise.sp` | `.noise` of one stage at its switching point | `bcode`, `vc` | none |
| `loop.sp` | the whole transistor loop, phase step and kick | `bcode`, `v0`, `tstop`, `tkick`, `ckick` | `loop_clock.inc` |

Every deck except `window.sp` also includes `band_bits.inc` and `band_ports.inc`, which the command
writes once a run folder for the number of band bits of the moltap top. `band_bits.inc` drives
B0 .. B(NB-1) from `.param bcode` through 1 kohm, and `band_ports.inc` is the continuation line
`+ B0 B1 ...` that each instance with band ports includes, so a change of NB needs no edit of a
deck. The point lists and PWL points are continuation lines or quoted lists, one run's to a file,
so every deck left in the run folder runs again with `ngspice -b NAME.sp`. The loop deck's kick
is left out at 200 MHz with `ckick=0` and its source switched after the stop time.

## Check

The model bench gave the same figures before and after the move, to every printed digit, at tt and
at tt 105 C (schematic, `signoff sim signoff/moltap.toml model --corner tt` on the commit before
the move and on the move). Every note line and every line-curve reading agree as well. The sampler waveforms differ by at most 0.16 nV, because the deck computes
the clock's high time and period from `tp` where the command wrote rounded numbers. The old
`sampler_cal` deck with only that change gives the new waveforms exactly. Three of the decks that
the second run left in its run folder (`bias_op`, `stage_noise`, `line_b0_0`) were run again there
by hand with `ngspice -b` and printed the same lines.

The loop bench after the move (`signoff sim signoff/moltap.toml loop --corner tt`, schematic)
printed at 400 MHz locked 1, `tap8_err_ps` 11.801, `dj_pp_ps` 0.912, `power_mw` 0.9374 and
`agree_pct` 80.873. At 400 and at 200 MHz every printed figure and note equals that of the commit
before the move (`--at fref_mhz=400`, `--at fref_mhz=200`), except one note at 200 MHz whose
VCTRL differs in the thirteenth digit. The loop waveforms differ by at most 0.3 uV and their time
points by 2e-17 s. The deck evaluates `{tkick+60p}` and the presets as parameters where the command
wrote numbers, which can give such a difference; the cause was not isolated further. At 200 MHz
the kick's source and its 0 F capacitor are left in the deck. The line bench, whose `set_params` moved to
`model/spicerun.py`, printed the same figures before and after (`line --corner tt --samples 0`).

## Later change: the line curve from the line bench's reads

`curve.sp` was removed. With the six-bit bank, the floating plates of the off bits take several
edges to settle after the operating point, and at ss in band 0 the curve deck's second edge was
swallowed: it read 7.50 ns (three periods) at VSTAR between 7.95 ns at VREFL and 2.39 ns at
0.6585 V (`signoff sim signoff/moltap.toml loop --corner ss`, commit 1d6d001, schematic), and the
model placed the ss loop in a growing ring (root -4.58). It also crossed at 0.6 V at every
corner. The model and loop benches now read the line alone as the line bench does
(`LineAlone` in `benches/line_bench.py`, deck `benches/band.sp`): the first edge clears the line
before the measured ones, edges pair by time, and crossings are at VDD/2.
