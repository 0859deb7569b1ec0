# Gated by QB alone, amplifier B precharged before its share closed

**Seen:** wrong-sign bench at ff (`signoff sim signoff/moltap.toml wrong_sign --corner ff --samples 0`,
schematic) with PH tied straight to Q (amp A and RA) and QB (amp B and RB). No update had the
wrong sign (`wrong_sign_updates = 0`), but the steps alternated: -15.7 mV on A's shares and
-7.3 mV on B's at the start of the run, with the same held level (-0.06 V) on both. The waveform
showed VB rising from 0.73 V to 1.0 V while SHR_B was still high, and VCTRL gaining 8.6 mV at the
end of every B share (0.9 mV at the end of an A share).

**Cause:** SHR_B = nor(TRK_B, Q, ENN) ends when Q rises, and div2 makes Q from QB through one
inverter. QB falls first and turns amplifier B's pull-up on two gate delays before SHR_B falls,
and the share pmos in cs_filter opens one inverter later still. Amp A has the opposite order
(QB rises, then Q falls), so it overlapped less. The overlap is a wrong-way charge at every share.
In lock it would also be a static offset that differs between the phases.

**Fix:** phase_gen makes the phase gates from the share pulses as well:
PH_A = Q or SHR_A and PH_B = QB or SHR_B (a NOR and three inverters each, two new outputs
`PH_A PH_B`). The pull-up now turns on four gate delays after the share closes. The same run
then gives -15.5 mV (A) and -14.6 mV (B) at the first two shares, and every B step stays within
1.3 mV of the A step before it (`wrong_sign_updates = 0`). The gate also keeps the pull-up off
during any share that opens before the first launch.

The gate was narrowed afterwards to the span from the hold to the share's end, because holding the pull-up off for the whole clock half starved a slow line of its precharge (doc/notes/33-slow-line-precharge.md).
