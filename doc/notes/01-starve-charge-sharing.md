# Starve devices of 60 um2 take the delay away from VCTRL

**Seen:** the plan's first-cut sizes (starve nmos W*L >= 60 um2) in a starved inverter chain at tt:
the falling delay stayed at 45-47 ps from VCTRL = 0.5 to 0.8 V (deck `stage_t.sp` and `inv_t.sp`,
schematic prototypes, tt, not kept).

**Cause:** at rest the starve device is in its linear region with its drain at 0 V, so the whole
channel (about 0.18 pF for 30 um2) hangs on the node between it and the switching nmos. When the
input rises, the output shares its charge with that node at once and crosses VDD/2 before the
starve current matters.

**Fix:** starve devices sized for current, not area: nmos 4 um x 0.5 um, pmos 12 um x 0.5 um
(dl_stage). The falling delay then follows VCTRL (about 4.7 ns/V for the line at band 0,
tt). The cost is mismatch: the plan's stage sigma of 0.2 % is not reached by these areas; the
mismatch rows of the line bench (tap spacing, A/B skew) say whether the limits still hold.
VCTRL's capacitance now comes from CCTRL (cap_cmim), which makes B a ratio of MIM capacitors.
