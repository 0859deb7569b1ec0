# LOCK stayed high while a full search moved the band (fixed)

**Seen:** in the logic bench on a synthetic 16-band table (before the line bench's tables were
written), the cases `step_x3_unrequested` and `recal_400_200_400` failed with "LOCK high through a
band change": at the cycle where a loss of lock or a recalibration request started a full search,
B went to band 0 on the same CLK_LOGIC edge as LOCK fell.

**Cause:** the sequencer cleared LOCK and loaded the first probe in one step. A controller that
samples LOCK in the cycle before that edge sees LOCK high and takes taps that are already moving.
The locked band hop had a separate state for this (`S_HOPDROP`); the full search did not.

**Fix:** any full search that starts while LOCK is high now passes through `S_DROP`, which lowers
LOCK one whole CLK_LOGIC cycle before the band moves. Both cases pass after the change (the same
command, `python3 tb/logic_bench.py`), and the bench's monitor keeps checking every band change
of every case for LOCK high before or at the change.
