# Share charge

## Seen

The first transistor loop at tt locked with VCTRL at 0.571 V and a mean error of -29 ps, where
the sampler bench's held level at zero error (V*) was 0.60 V (bring-up record, run 13,
schematic).

## Cause

Each share moves VCTRL by B (Vs - VCTRL) plus the charge that the share gates' channels and
overlaps leave on VCTRL. In equilibrium that charge acts as an offset of dQ/CR on the held level,
which is its own VCTRL step divided by B. The model command measures it with two shares, 0.1 V
above and below VCTRL, and prints it as `share_offset_mv`: 148 / 108 / 192 mV at tt / ss / ff in
the clean-clone run of commit 4ad0f11 (`make test`, schematic blocks). With B at 0.0148 / 0.0151
/ 0.0141 in the same run, that is about 2.2 / 1.6 / 2.7 mV a share.

## Fix

Half-size dummies on VCTRL are switched against each share gate (cs_filter), and the model
command adds the measured charge to V* (`share_offset_mv`, `vstar_offset_mv`). The window ladder
is centred on that V* at tt only, so the fix holds at one corner and one B. The offset remains
open: it changes with the corner and with B. Full-size dummies and a VSTAR taken from a replica
of the sampler, which carries the share charge with it, are the next step (Design review of
moltap, R14).
