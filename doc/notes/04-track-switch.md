# The track switch lagged the amplifier and injected 70 mV

**Seen:** in the first closed loop (schematic prototype, tt, 400 MHz) the sampling capacitor
lagged the NOR output by about 25 ps and jumped 70 mV when the track gate opened.

**Cause:** a transmission gate of 4 um / 8 um with CR = 38 fF and its own dummies has
Ron*(CR + Cpar) near 30 ps at mid-rail (design-review finding R6), and its channel charge lands
on CR.

**Fix:** R6's other form: CR is the amplifier's own load. pd_amp has a hold switch in its
pull-down (TRK low stops the ramp); the track gate is gone. The ramp and the held level now
sit on one node.
