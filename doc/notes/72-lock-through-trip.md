# LOCK stayed high through a lasting window trip (fixed)

**Seen:** with CTRL.HOP_EN at its reset value of 0, the logic bench's drift cases held LOCK high with
the lock point 40 mV past a window edge: STATUS read 0x39 (state 3, HOP_REQ and LOCK set), with a static
error of +19.4 ps past VREFH at 400 MHz and -39.3 ps past VREFL at 200 MHz (model, 64-band tt table).
The run was `python3 tb/logic_bench.py` with the bench of commit a4dc1d9 around the logic of commit
1fa31c1, and `trip_past_vrefh_no_grant`, `trip_past_vrefl_no_grant`, both late-grant cases and
`warmup_hop_refused` failed.

**Cause:** a trip only raised HOP_REQ. LOCK then followed D7 and D9 alone, and they leave the lock
window only at ±Tp/8, hundreds of picoseconds away. Past VREFH the static error keeps growing, and past
VREFL at 200 MHz the loop's gain grows toward the value at which the root reaches -1, so the loop could
ring with LOCK high.

**Fix:** a trip that lasts TRIP_COUNT readings drops LOCK whether or not a hop follows. Without a hop
the logic goes to state 9, keeps the band and keeps tracking, with HOP_REQ high while the trip lasts. It
re-acquires LOCK after N good checks when the trip clears, and hops as a granted hop does when CTRL.HOP_EN
is set while the trip lasts. The bench's monitor now fails any case in which LOCK and HOP_REQ are high
together, or LOCK is still high 2 + TRIP_COUNT cycles into a trip. On commit a4dc1d9 the logic bench
passes all 29 cases.
