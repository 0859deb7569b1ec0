# Track switch

## Seen

In the first closed loop (schematic prototype, tt, 400 MHz) the sampling capacitor lagged the NOR
output by about 25 ps and jumped 70 mV when the track gate opened.

## Cause

A transmission gate of 4 um / 8 um with CR = 38 fF and its own dummies has Ron (CR + Cpar) near
30 ps at mid-rail, and its channel charge lands on CR (Design review of moltap, R6).

## Fix

CR is the amplifier's own load. pd_amp has a hold switch in its pull-down (TRK low stops the
ramp), and the track gate is gone. The ramp and the held level now sit on one node. The model
command prints the held slope over the amplifier's slope as `held_over_amp_slope`: 1.08 / 1.07 /
1.08 at tt / ss / ff in the clean-clone run of commit 4ad0f11 (`make test`, schematic blocks).
