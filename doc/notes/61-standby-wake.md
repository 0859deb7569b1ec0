# Standby and wake on transistors

## The bench

`make standby` runs the whole transistor deck through 10 us of standby and a wake at 105 C at tt, ss
and ff, one corner a core. Each corner is `signoff sim benches/standby_wake.toml standby --corner C
--samples 0 --at temp=105`, where `benches/standby_wake.toml` is moltap's configuration with one more
command bench (`python3 benches/moltap_bench.py standby`). It lies outside `signoff/`, so CI does not
run it. The bench first runs the model bench's block decks for the band of the logic's rule, the lock
point and the loop parameters, then `benches/standby_wake.sp`. The deck simulates the extracted line
(`build/line/dl_line.spice`) with every other block from its schematic.

The deck models the STBY pin. In pin standby the logic's S_STBY leaves SHARE_EN and LINE_EN high and
PRE low, because it takes them down only for the host's standby bit. Their sources therefore hold
those levels through 1 kohm from the preset's release on, and the STBY pin reaches phase_gen through
1 kohm with 60 ps edges. The host's standby bit is not run.

| step | time |
|---|---|
| preset at VSTAR in the rule's band, released with SHARE_EN rising | just before TAP0 edge 4, as in the loop bench |
| lock | 16 reference cycles |
| STBY rises | a quarter period after the next reference edge |
| clock stops low | four reference edges later |
| droop read | from 20 ns after the stop, for 10 us |
| clock restarts at the same frequency | at the end of those 10 us |
| STBY falls | a quarter period after the fourth restarted edge |
| run ends | 25 reference edges after STBY falls |

The clock's PWL source has a point every Tp/50 while it runs and none while it stands, so the time
step is held while the loop runs and grows to 50 ns in standby. Gear integration and a 1 Tohm shunt
are used, as on the standby deck of the model bench.

The errors are the loop bench's (TAP8 edge against the next TAP0 edge, paired by window). Wake cycle
1 is the first TAP0 edge after STBY falls. `relock_err_ps_tran` is the worst |e| over wake cycles 12
to 20, both phases, which is the window of the model's `relock_err_ps`. The model's figure is computed
with the droop that this deck measured, the first share by cycle 3 and the lock point of the model.
`locked_err_ps` is the worst |e| over the last eight cycles before the STBY edge.

The logic sees the pin fall after its two-flop synchroniser and stays in S_WAKE for WAKE_BLANK (4)
CLK_LOGIC cycles, so it ignores window trips for about 28 reference cycles after the wake. The
window of cycles 12 to 20 lies inside that blank, so no trip is taken during the relock.

## Results

`make standby` on commit caa02f3, whole transistor deck with the extracted line, 105 C:

| corner | band | droop_mv | locked_err_ps | relock_err_ps_tran | relock_err_ps (model) |
|---|---|---|---|---|---|
| tt | 8 | 2.92 | 12.31 | 12.15 | 13.60 |
| ss | 0 | 0.60 | 30.03 | 30.50 | 27.21 |
| ff | 18 | 8.61 | 15.10 | 15.31 | 7.00 |

Every run passed its own checks: VCTRL and PREV on VSTAR within 2 mV at t = 0, LAUNCH still in
standby, the stop time reached, and no "timestep too small", "aborted" or ignored initial condition
in the log.

At every corner the transistor loop is back within about 1 ps of its locked errors by wake cycle 9,
and the relock error is its locked error before standby within 0.5 ps. The droop of up to 8.6 mV is
corrected before cycle 12. What remains is the locked loop's own A/B split and static error.
At ss both the transistors and the model exceed the 20 ps of `standby_relock`, because the lock lies
0.46 half-windows above VSTAR in band 0 (`band0_margin`). At ff the model gives half the transistors'
figure, because the transistor loop holds an A/B split of +15 / -10 ps that the model (static error
4.73 ps) does not reproduce.

The first wake cycle at ff reads 263 ps (29.9 ps at tt, 11.3 ps at ss), and cycle 2 is back at
-11 ps. It lies outside the judged window, and its cause was not examined.

The droop differs from the model bench's standby deck (3.13 / 0.85 / 9.45 mV at tt / ss / ff in the
README's Results). That deck enters standby six cycles after the preset at VSTAR, while this one
enters after 16 cycles of lock. The difference was not examined further.

## Cost

| corner | ngspice CPU (core-minutes) | of it the wake deck |
|---|---|---|
| tt | 16.0 | 5.3 |
| ss | 21.8 | 6.0 |
| ff | 16.2 | 6.1 |

The rest of each corner is the model bench's block decks (the line reads, the sampler and the share
deck). `make standby` as a whole took 54.6 core-minutes (`time`, user 3258.7 plus sys 16.4 s) and
22 minutes of wall time on three cores, the netlists and the line's extraction included. CI is
already over its budget, so the bench stays a make target outside CI.
