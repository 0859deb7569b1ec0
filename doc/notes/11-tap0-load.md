# TAP0 carries more load than the controller's taps (open)

**Seen:** the first tap spacing (TAP0 to TAP1) is 297-299 ps where the others are 311-315 ps
(line bench, tt, nominal, schematic; `spacing_err_pct` 4.8), and the loop holds TAP8 about
10-20 ps early against TAP0 (loop bench, tt). The bring-up block benches
(`doc/notes/bringup.md`) put the hold path about 28 ps ahead of the data path at the taps.

**Cause (read from the netlists, not yet simulated apart):** TAP0 drives lockdet's four clock
inputs, the clock input of the dummy flip-flop that loads ITAP0, and 6 fF of estimated wire;
TAP1..TAP8 drive the controller's four clock inputs and no wire in the bench. TAP0's buffer is
therefore slower, which makes TAP0 late against every other tap.

**Fix (not yet made):** clock the dummy flip-flop from TAP9, whose four dummy loads drop to three,
and give TAP0 the same wire estimate as the controller taps. Listed in `signoff/pending`.
