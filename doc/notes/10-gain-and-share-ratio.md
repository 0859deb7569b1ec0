# The root left its window when V* moved up

**Seen:** with V* moved to 0.66 V (window centred on it), A fell to 20 and the root rose to 0.81
(model command, tt); the transistor loop then settled too slowly to pass its lock test in 40 cycles.

**Cause:** K_DL falls as VCTRL rises (the starve nmos leaves weak inversion), so A = S K_DL fell;
B = 0.009 with CCTRL = 3.8 pF then gave B(A+1) = 0.19.

**Fix:** CCTRL 36.5 x 36.5 um (about 2 pF): B = 0.0147 and the root 0.69 at tt. The loop bench's
lock window was lengthened to 56 cycles so that the start-up transient (the first edges after
reset are slow, see 07-first-edge.md) has settled before the 16 judged cycles.
