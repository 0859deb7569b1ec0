# The power row's account

## Seen

The loop bench took the power row from the bench's VDD source: vdd times the mean of |i| over the
last 15 cycles judged for lock. That source fed moltap and the gate bulks of the kick's
transmission gates. The absolute value counted charge that flowed back into the supply as drawn,
and 15 cycles weigh phase A once more than phase B.

## Fix

`measure.mean_power_mw` takes the current into the load signed, so charge that flows back counts
against the power, and refuses a window over which the load would return more than it draws. The
loop bench hands it the VDD source's current with its sign turned (ngspice gives a source's current
into its + terminal). The kick gates' bulks, the only other load on VDD, carry junction leakage
alone. The window is the last 16 cycles judged, eight of each phase. The controller's tap loads stay
on their own supply VDDL, and the current that charges their inputs flows through the tap buffers,
so it is counted.

A zero-volt probe in moltap's VDD pin, which would have kept the bench out of the figure by
construction, made the loop deck's operating point fail at ss and 200 MHz with KLU (the clean-clone
run of 5ca8eca), and a probe in every block's supply failed it at tt. The split by block is therefore made on the split deck, with the loop open, sharing off and
VCTRL held at the lock point: `python3 tools/power_split.py --corner tt --band 9 --vc 0.671 --line
build/line/dl_line.spice --out DIR` (commit 0b0ea20, extracted line):

| block | mW | share |
|---|---|---|
| dl_line | 0.662 | 58.9 % |
| bias | 0.181 | 16.1 % |
| phase_gen | 0.102 | 9.0 % |
| pd_amp (4) | 0.054 | 4.8 % |
| ref_buf | 0.047 | 4.2 % |
| div2 (XDIV, XDIVL) | 0.036 | 3.2 % |
| lockdet | 0.027 | 2.4 % |
| kit cells (XAEN, XFD0, XL91..XL93) | 0.009 | 0.8 % |
| vwin | 0.006 | 0.5 % |
| cs_filter | 0.000 | 0.0 % |
| moltap | 1.123 | |

The blocks add up to the IP's pin to the fourth digit. The loop bench's row read 1.136 mW at tt
in lock with sharing on, on the probe (`signoff sim signoff/moltap.toml loop --corner tt`, commit
0b0ea20's circuit), against 1.134 mW with the absolute current over 15 cycles in the clean-clone run of
be2a16d. The logic's
power comes from the flow (`doc/notes/60-logic-flow.md`).
