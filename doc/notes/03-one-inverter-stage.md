# One inverter a stage

## Seen

With one starved inverter a stage, a tap spacing is either a falling delay set by VCTRL or a
rising delay set by the fixed VBP. The spacings alternate as soon as VCTRL leaves the point where
both are equal, and they miss the +-4 % limit. This was found by reading the plan (Design review
of moltap, case 1).

## Cause

The two edge directions are timed by different starve devices with different controls, so only
one VCTRL makes them equal.

## Fix

Each dl_stage is two starved inverters, so every spacing holds one falling and one rising delay,
on either phase. The inner node carries dummy inverters equal to the tap-buffer inputs on the
outer node, so both halves see the same load. Without the dummies, the phase A and phase B line
delays differed by 20 ps (loop deck, schematic prototype, tt, 400 MHz).

The spacing is still over its limit in the clean-clone run of commit 4ad0f11 (`make test`, line
bench, schematic): 4.8 % nominal at tt, mostly in the first spacing, which is short because TAP0
carries more load (see "TAP0 load"). The spacing at the window's edges is not measured yet.
