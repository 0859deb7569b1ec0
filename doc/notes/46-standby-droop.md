# The standby droop in the circuit's own standby state

## Seen

The share bench read the 10 us standby droop with VA and VB set by `.ic` near VCTRL and no
amplifier on them, from a start 0.1 V below the lock point (note 43). In the circuit's own
standby state the line stands still with LAUNCH low, so SP8 is low and SP8B high: amplifier A
pulls VA to VDD through its pull-up and amplifier B pulls VB to 0 V through its hold switch and
current source. Each share gate then holds a rail against VCTRL with no gate drive.

The standby deck (`benches/standby.sp`, run by the model bench at 105 C) runs the whole
transistor deck from its preset at VSTAR with sharing on, raises the STBY pin, stops the clock low
four reference edges later and reads VCTRL over the next 10 us. The first runs (model bench,
schematic, before the floorplan's wire estimates; ff on commit c2ee562, tt and ss on the same
deck before that commit) gave:

| corner, 105 C | band | VA, VB in standby (V) | droop in 10 us (mV) | relock_err_ps |
|---|---|---|---|---|
| tt | 8 | 1.200, 0.000 | 3.61 | 12.89 |
| ss | 0 | 1.140, 0.000 | 0.28 | 13.96 |
| ff | 17 | 1.260, 0.000 | 10.05 | 9.13 |

With the floorplan's wire and the fixed capacitors of note 47 (clean-clone run of commit 3c3d449,
schematic) the droop is 3.88 / 0.27 / 10.95 mV and `standby_relock` 14.2 / 16.0 / 10.7 ps at tt /
ss / ff, in the same state.

A run at ff, 105 C with the clock kept running for 78 periods of standby (the same deck by hand,
not kept) reached the same state within a period of the STBY edge: VA at VDD, VB at 0 V. This
note's earlier claim that the state does not depend on whether the clock stops is withdrawn: a
clock that stops with Q high leaves PH_A high and VA floating (design description, "Standby and
line enable").

## Cause

An operating point of the blocks on VCTRL in that state (the blocks of commit c2ee562; cs_filter with each device's VCTRL
terminal on its own 0 V source, dl_line and vwin likewise, VCTRL held at the lock point, PREV at
VSTAR; the deck was run by hand and is not kept) gives the current that each draws:

| current out of VCTRL (nA), 105 C | tt | ff |
|---|---|---|
| dl_line: gate tunnelling of the 22 starve nmos (5 / 0.5 um) | +1.97 | +9.44 |
| cs_filter: A's pmos share gate, VA at VDD | -1.37 | -8.24 |
| cs_filter: B's nmos share gate, VB at 0 V | +0.53 | +2.44 |
| cs_filter: preset switch, dummies; vwin | -0.12 | -0.13 |
| net | +1.01 | +3.51 |

The largest current is the line's own gate tunnelling, 0.43 nA for one starve nmos at ff, 105 C
and 0.70 V of gate. A's pmos share gate, with VDD on its source and no gate drive, returns most of
it. With both samplers held at VCTRL, the same operating point gives a net 9.27 nA at ff: the
measured droop scaled by the ratio of the net currents is about 27 mV in 10 us.

## Fix

The samplers keep the state that they reach in standby. Holding both near VCTRL, as the design
review proposed, removes the share gates' currents and leaves the line's gate tunnelling alone,
which would raise the droop at ff from 10 to about 27 mV. The droop exceeds the 10 mV budget by
0.95 mV at ff, 105 C. The relock that the model computes from it is 10.7 ps, inside the 20 ps of
`standby_relock`. The model bench now measures the droop on the standby deck at every 105 C run,
so the relock always uses the droop that the circuit has. The budget miss is listed in
`signoff/pending` as `standby_droop`.

A fix for the budget has to lower the starve gates' tunnelling against CCTRL, for example with a
larger CCTRL and CR in the same ratio, which keeps B. That changes the loop at every corner, so it
belongs with the sizing that follows the attribution of the line (R26).
