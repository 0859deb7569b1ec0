# Gated for a whole clock half, a slow line never precharged

**Seen:** loop bench at tt, 400 MHz (`signoff sim signoff/moltap.toml loop --corner tt --samples 0`,
schematic, model bench with the new phase_gen ports patched in locally), with PH_A = Q or SHR_A.
The bench's VCTRL preset (0.632 V) was lost before the first launch (0.563 V at t = 0, 0.540 V
at 2 ns, the start-up fault of the loop bench), so the run began with a line of about 4.6 ns in
band 4. VCTRL then fell at every share, 0.545 V at 8 ns to 0.455 V at 28 ns, and the line slowed
past the error window: `loop_errors: no cycle could be paired`. The first loop, with an ungated
pull-up, had recovered from a similar lost preset.

**Cause:** a rerun of the first 45 ns with the amplifier nodes saved showed VA at 0 V at every A
hold. With a line of 1.84 Tp, node 8's A pulse straddles the moment TRK_A returns high, so VA
ramps to 0 V after its hold, and the next precharge may only start when SP8 is low and Q is low.
Those two overlap for (2 - x) Tp, where x Tp is the time from Q's edge to SP8's edge (about
1.6 Tp here), less the gate delays. With Q in the gate the pull-up was held off for half of every
two periods, whether a share was on or not, so the slow side lost the precharge that the fast
side had gained.

**Fix:** the phase gate now spans only the share. HA0 = nor(TRK_A, QB) is high from A's hold
until QB rises, which is when SHR_A ends, and PH_A is HA0 or HA0 delayed by two inverters, so it
rises two gates after the hold and falls four gates after the share has closed. PH_B uses TRK_B
and Q. The replica amplifier gets the same PH: its own precharge waits for SP0B to fall, which
comes later than the share's end, so its hold edge does not depend on the gate. The wrong-sign
bench gives 0 at tt and ff with this gate, and the A and B steps stay within 1.2 mV of each other
at ff.
