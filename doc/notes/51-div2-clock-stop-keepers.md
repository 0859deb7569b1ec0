# div2 toggles by itself while its clock is held high (fixed)

**Seen:** in the 10 us clock stops of the div2 bench at 105 C, the second divider, whose clock
is the first divider's Q, toggled CLK_LOGIC eight times during the first stop (schematic, tt at
105 C, the divider before the reset foot of note 50 and before this fix, run by hand from the
deck that `signoff sim signoff/moltap.toml div2 --corner tt --at temp=105` writes). The run then
stopped with `timestep too small` at 18.6 us, in the second stop. At ff, 105 C the divider with
the reset foot but without this fix stopped the same way at 3.1 us (`signoff sim
signoff/moltap.toml div2 --corner ff`). A run that stops early fails the bench without a
figure. Q was held high in that stop, which holds the second divider's CLK high.

**Cause:** the keepers held only one level of each dynamic node. While CLK is high, Y floats
low after it has evaluated low (N1 has pulled X low, P3 is off) and X floats low after an edge
that left Q = 0 (P2 and N1 are off). The keeper on Y (PK2) could only hold it high, and the
keeper on X (PK3, a pmos on Y) could only pull it high. At 105 C leakage raised the floating
node within about 0.3 to 1 us, the divider evaluated again, and Q toggled with the clock
stopped. In the bench at ss, 105 C the leakage was too small to show it.

**Fix:** two weak nmos keepers from the node to the foot node B, so that they act only while
CLK is high and RST_N is high (through N3 and NE): NK2 holds Y low while QN is high, and NK3
holds X low while Y is high. NK3 replaces PK3, which held a state that never lasts (X high with
Y low ends as soon as Q rises) and fought N1 in every high phase with Q = 1. Both are
0.15/1.5 um, as NK1. With them, runt_edges is 0 at tt, ss and ff, each at 105 C, and at each
corner (`signoff sim signoff/moltap.toml div2 -j 2`), and no run stops early.
