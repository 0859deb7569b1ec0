# Bench traps found while bringing up the loop

- **Initial conditions on a MIM capacitor:** the kit's cap_cmim has an internal node behind
  55 mOhm; an `.ic` on the outer net alone is undone at t = 0. The loop deck sets both
  (`v(vctrl)` and `v(xdut.xcs.xcc.1)`).
- **Narrow launch pulses are swallowed at low VCTRL:** a 1.4 ns pulse died in the line at
  VREFL (VCTRL 0.57 V) because the slow falling edges of the VCTRL-set halves eat it. The band
  table now launches pulses one period wide, as the dividers do.
- **Operating points of 16 s:** floating bank nodes (switch off) made gmin stepping fail before
  source stepping converged. The line deck sets `rshunt=1e9` (1 GOhm from each node; it moves
  no delay by a measurable amount; it is not used in the standby bench, where leakage matters).
- **Sampler parity:** a data edge must be compared with the TAP0 edge of the other direction
  (phase A: TAP8 rises as TAP0 falls); the first sampler deck placed them the same way and
  found no hold edge.
