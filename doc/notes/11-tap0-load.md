# TAP0 load

## Seen

The first tap spacing (TAP0 to TAP1) is 297-299 ps where the others are 311-315 ps (line bench,
tt, nominal, schematic; `spacing_err_pct` 4.8 in the clean-clone run of commit 4ad0f11, `make
test`). The loop holds TAP8 about 10-20 ps early against TAP0 (loop bench, tt, schematic). The
block benches of the bring-up record put the hold path about 28 ps ahead of the data path at
the taps.

## Cause

TAP0 drives lockdet's four clock inputs, the clock input of the dummy flip-flop that loads
ITAP0, and 6 fF of estimated wire. TAP1..TAP8 drive the controller's four clock inputs and no
wire in the bench. TAP0's buffer is therefore slower, which makes TAP0 late against every other
tap. This cause was read from the netlists and has not been simulated apart.

## Fix

Not made yet, and listed in `signoff/pending` as `tap0_load`. The planned fix clocks the dummy
flip-flop from TAP9, whose four dummy loads then drop to three, and gives TAP0 the same wire
estimate as the controller taps.
