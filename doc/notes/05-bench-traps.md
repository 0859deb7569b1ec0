# Bench traps

These four traps were met while the loop was brought up. Each can make a bench pass or fail
for a reason that is not in the circuit.

## Initial condition on a MIM capacitor

Seen: an `.ic` on VCTRL was undone at t = 0.

Cause: the kit's cap_cmim has an internal node behind 55 mOhm, and an `.ic` on the outer net
alone does not set it.

Fix: the loop deck sets both nodes (`v(vctrl)` and `v(xdut.xcs.xcc.1)`).

## Narrow launch pulses

Seen: a 1.4 ns launch pulse died in the line at VREFL (VCTRL 0.57 V).

Cause: the slow falling edges of the VCTRL-set halves eat a pulse that is much shorter than the
line's delay.

Fix: the band table launches pulses one period wide, as the dividers do.

## Operating point of the line deck

Seen: the operating point took 16 s, and gmin stepping failed before source stepping converged.

Cause: the bank nodes behind an off switch float.

Fix: the line deck sets `rshunt=1e9` (1 GOhm from each node), which moves no delay by a
measurable amount. Do not use it in a standby bench, where leakage matters.

## Sampler parity

Seen: the first sampler deck found no hold edge.

Cause: it compared a data edge with a TAP0 edge of the same direction. A data edge must be
compared with the TAP0 edge of the other direction (in phase A, TAP8 rises as TAP0 falls).

Fix: the sampler bench places each data edge against the TAP0 edge of the other direction.
