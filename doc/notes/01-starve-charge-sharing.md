# Starve-device charge sharing

## Seen

With the plan's first-cut starve devices (nmos W x L of 60 um2 or more), the falling delay of a
starved inverter chain stayed at 45-47 ps while VCTRL went from 0.5 to 0.8 V (decks `stage_t.sp`
and `inv_t.sp`, schematic prototypes, tt, not kept).

## Cause

At rest the starve device is in its linear region with its drain at 0 V, so its whole channel
(about 0.18 pF for 30 um2) hangs on the node between it and the switching nmos. When the input
rises, the output shares its charge with that node at once and crosses VDD/2 before the starve
current matters.

## Fix

The starve devices are sized for current, not for area. dl_stage now uses nmos 5 x 0.5 um and
pmos 16 x 0.5 um (the first cut had 4 um and 12 um; both were widened when the stage was balanced
for rising and falling edges). The falling delay then follows VCTRL, and VCTRL's capacitance
comes from CCTRL, which makes B a ratio of MIM capacitors.

The cost is matching. In the clean-clone run of commit 4ad0f11 (`make test`, line bench,
schematic, 30 seeds at tt) the tap spacing reaches 13.9 % and the A/B skew 49.1 ps, both over
their limits. By the estimate in the Design review of moltap (R16), the starve devices explain
under a tenth of that spread, and the minimum-length switching devices and the tap-buffer inputs
set most of it. If you resize the stage for matching, keep the starve devices small and grow
those devices instead.
