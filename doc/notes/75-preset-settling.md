# A probe decided before its preset had settled

**Seen:** the logic decides a probe on the lock flops that its synchroniser takes 14 CLK_LOGIC cycles
after it loads PRESEL, 140 ns at 400 MHz. On the whole moltap with the extracted line at ss, -40 C,
1.14 V, band 0, PRE high and SHARE_EN low, PRESEL stepped from VREFL to VREFH (the range check after
OOR_LONG, which leaves PRESEL at VREFL with PRE high) left VCTRL 28.5 mV below VREFH at the decision,
and D8 read late with ITAP8 lagging TAP0 by 49 ps: the recalibration would end in OOR_SHORT for a
period that band 0 covers. The probe bench `probe_recal` showed it (`late_reads` 2,
`signoff sim signoff/moltap.toml probe_recal --corner ss --at temp=-40` on commit a0d3c7d with the
bench added). The logic bench had not seen it, because it settled a preset with a fixed 20 ns time
constant.

**Cause:** PRE loads CCTRL and the starve gates (about 2.4 pF) from a ladder tap through two levels of
select gates and the preset gate, all 2 um nmos and 4 um pmos, at mid-rail, where neither half
conducts well on ss devices at -40 C and 1.14 V. With the line stopped, the drops across the path
during a step gave about 21 kohm for the preset gate, 13 and 9.5 kohm for the two select levels and
7 kohm for the 1 um ladder (hand run of the probe deck, not kept): a time constant near 120 ns.

**Fix:** the ladder 4 um wide (same lengths, so the same taps; about 92 uA in place of 23), the
ladder's foot switch 16 um in four fingers, every select gate 40 um a half and the preset gate 16 um
a half, all in 8 um fingers, with PRN driven by an 8 / 4 um inverter. Three things set these sizes:

- the kit's models misread a single finger much wider than about 10 um (a DC check at ss, -40 C
  with 1 mV across: pmos 40 um in one finger 856 kohm, in 40 fingers 768 ohm; nmos 40 um in one
  finger 2.4 kohm, in 40 fingers 57 kohm), and the first sweep of this fix, with unfingered gates,
  got slower as the gates grew;
- a narrow nmos finger is weaker near its threshold: with 4 um fingers a step to VREFL at ss, -40 C
  left 6.9 mV at 140 ns, with 8 um fingers 0.5 mV; the nmos halves are as wide as the pmos halves,
  because near VREFL on cold ss devices the nmos carries the step;
- the preset gate's channel charge steps VCTRL when PRE falls, and the loop bench checks its start
  within 2 mV of the preset. With a 40 um gate the clean-clone CI run of commit 2170d99 failed every
  loop run on that check (-3.38 mV at tt). A 16 um gate with 8 um dummies driven by PRE and PRN
  (commit 8dd56e5) still failed it at 200 MHz, where the start is read 0.06 to 0.14 ns after PRE's
  fall (-4.12 mV at tt, -6.29 mV at ff): the dummy on PRE turned on before PP turned off, because a
  1 um inverter drove PRN. Without dummies and with PRN's inverter at 8 / 4 um, VCTRL is within
  1.35 mV of the preset at 0.06 and 0.14 ns after PRE's fall and once settled, at tt, ss and ff,
  from VREFL and VREFH (hand runs of the probe deck with PRE falling and the line stopped).

With the line stopped, a step across the whole window leaves at most 0.9 mV at 140 ns at the
points run (design description, "Bias and window"), with a time constant of 18 ns at tt and 28 ns
at the slowest crossing. With the line running, the row's run reads 0.45 mV from VREFH and D8 early
with ITAP8 leading by 271 ps.

The preset gate adds to the capacitance on VCTRL: B from the share bench is 0.01234 /
0.01266 / 0.01194 at tt / ss / ff against 0.01242 / 0.01273 / 0.01201 before (clean-clone run of
7cb0369). The ladder's extra current is about 0.08 mW at tt (estimated from 69 uA at
1.2 V).

The logic bench now takes the preset's time constant from its line tables (`preset_tau_s`, 18 ns at
tt and 28 ns for the ss table) and has a case that recalibrates at 400 MHz after OOR_LONG
(`recal_after_oor_long_400mhz`, on the ss table). With 260 ns written into a copy of the ss table,
that case and `cold_start_ss_400mhz` fail with OOR_SHORT (run by hand on a copy of the tree).
