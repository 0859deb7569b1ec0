# A grant more than 255 checks into a trip was never taken (fixed)

**Seen:** in the first run of `trip_past_vrefh_late_grant` and `trip_past_vrefl_late_grant`, CTRL.HOP_EN
was set and HOP_REQ stayed high, but the logic never hopped. The grant came about 1000 cycles after the
trip began.

**Cause:** the trip count saturates at 255, but the test added one to it before comparing with
TRIP_COUNT in 8 bits. At 255 the sum wrapped to 0, so a trip longer than 255 checks no longer counted as
lasting. The locked state had the same test, so a grant given late never hopped before this change
either.

**Fix:** the logic compares the saturated count itself with TRIP_COUNT - 1 (`trip_lasting`), in the
locked state and in state 9. The late-grant cases give their grant 989 and 1193 cycles into the trip and
pass on commit a4dc1d9.
