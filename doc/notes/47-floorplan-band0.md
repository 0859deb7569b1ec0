# Band 0 at ss after the floorplan's wire

## Seen

The clean-clone run of commit f9e686f (`make test`, schematic), the first with the floorplan's
wire estimates, failed `standby_relock` at ss: 25.77 ps against 20. Its model bench at ss read
band 0 at 2.722 ns with VCTRL at VSTAR, for Tp 2.5 ns, so the loop locked 0.71 half-windows
above VSTAR, near VREFH, where A is 18.1 and the static error 14.4 ps. The model's locked error
there was 25.7 ps on the worse phase, and the relock figure is that error once the 1.2 mV droop
has settled. The line bench at ss gave `band_cover_low` 2.464 ns, 36 ps inside its 2.5 ns.

## Cause

The floorplan put 4.5 fF of wire on each line node, inner and outer, where the first estimate
was 2 fF. dl_stage's fixed cap_cmim (5.6 fF) had been sized with the 2 fF estimate, so that band
0 at ss stays below 2.375 ns at the window's fast edge. With the added 2.5 fF on both nodes band 0
became 8 % slower at ss.

## Fix

The fixed caps CF1 and CF2 shrink from 1.88 x 1.88 um (5.6 fF) to 1.39 x 1.39 um (3.1 fF), so each
node carries the load that band 0 had before the floorplan. The figures after the fix are in
README, Results.
