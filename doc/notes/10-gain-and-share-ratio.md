# Loop gain and share ratio

## Seen

With V* moved to 0.66 V (the window centred on it), A fell to 20 and the root rose to 0.81
(model command, tt, schematic blocks). The transistor loop then settled too slowly to pass its
lock test in 40 cycles.

## Cause

K_DL falls as VCTRL rises, because the starve nmos leaves weak inversion, so A = S K_DL fell.
B = 0.009 with CCTRL = 3.8 pF then gave B(A+1) = 0.19.

## Fix

CCTRL is 36.5 x 36.5 um (about 2 pF). In the clean-clone run of commit 4ad0f11 (`make test`,
model command on schematic blocks) B is 0.0148 and the root 0.690 at tt. The loop bench judges
lock after 56 cycles, so that the start-up transient (the slow first edges, see "First edge after
a standstill") has settled before the 16 judged cycles.

The root is not met at every corner in the same run: it is 0.806 at ss, where A falls to 11.8
(limit 0.55 to 0.75).
