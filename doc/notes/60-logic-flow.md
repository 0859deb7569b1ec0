# The logic's OpenROAD flow: power over its row (open)

`flow/run.sh` takes `rtl/` through the kit's stock OpenROAD flow for IHP SG13G2 to detailed routing
and the final report, in `build/flow`. It then times the routed block (OpenRCX parasitics) in one
OpenROAD session for each Liberty corner, with that corner's library alone loaded, and
`flow/flow_report.py` prints the six figures. You run it with `make flow`, which calls
`signoff sim signoff/moltap.toml flow`. The flow's `make lvs` is not run, and no GDS is written.

## Settings

| setting | value |
|---|---|
| top | moltap_logic, read by Yosys's built-in slang |
| CLK_LOGIC | 10 ns, propagated |
| derate | 0.95 early, 1.05 late, on cells and nets |
| inputs and outputs | 2 ns (a fifth of the period) max and 0 ns min against CLK_LOGIC at its port; sg13g2_buf_4 drives every input, and every output carries 10 fF |
| corners | CORNERS = slow fast (1.08 V, 125 C and 1.32 V, -40 C), 0.1 ns hold and setup repair margin |
| floorplan | 55 % core utilisation, placement density 0.70 |
| clock tree | cluster size 8, cluster diameter 60 um, buffer distance 100 um, buffers sg13g2_buf_2 and sg13g2_buf_4 |
| routing | Metal1 to Metal5 tracks on 0.48 um in x and 0.42 um in y, layer adjustment 0.3 |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| power | typical library (1.20 V, 25 C), 100 MHz, every input toggling 0.1 times a cycle at 50 % duty, propagated by OpenSTA |

Most inputs are asynchronous and enter through moltap_sync, so the port budget only keeps their
paths to the first stage timed.

## Results

Figures from `signoff sim signoff/moltap.toml flow` on commit 2b1fb94, from the routed layout with
OpenRCX parasitics. The bench took 5.6 CPU minutes (user plus sys, 4 min 14 s elapsed).

| row (limit) | figure | status |
|---|---|---|
| logic_route (0) | 0 violations | met |
| logic_setup_slow (>= 0 ns) | 5.153 | met |
| logic_hold_slow (>= 0 ns) | 0.2546 | met |
| logic_setup_fast (>= 0 ns) | 6.8118 | met |
| logic_hold_fast (>= 0 ns) | 0.1076 | met |
| logic_power (<= 1 mW) | 1.779 | missed |

The routed block holds 124 flip-flops (sg13g2_dfrbpq_1), 41 clock buffers and 179 repair buffers,
44 of them sg13g2_dlygate4sd3_1 delay cells added for hold.

## Power (open)

**Seen:** the first run, with the flow's own clock tree buffers and 40 % utilisation, gave
2.034 mW: the flip-flops 0.824 mW, the combinational cells 0.681 mW and the clock tree 0.529 mW
(buffers up to sg13g2_buf_16).

**Cause:** the clock sets the floor. With no input toggling, the same routed block takes
0.930 mW (second run below): 0.647 mW in the flip-flops' clock pins, about 5.2 uW each at
100 MHz, and 0.283 mW in the tree. Every register is clocked on every cycle, although the
register file, the counters and the search state hold for long stretches.

**Attempts:**

| run | change | power_mw |
|---|---|---|
| 1 | stock clock tree buffers, 40 % utilisation, density 0.60 | 2.034 |
| 2 | clock tree of sg13g2_buf_2 and sg13g2_buf_4 with a 60 um cluster diameter, 55 % utilisation, density 0.70 | 1.779 |

Run 2 cut the tree from 0.529 to 0.283 mW and left the slack within 0.05 ns of run 1. The row
stays open. Gating the clock of the register file and the counters in the RTL is the next step,
because the constraints cannot take the flip-flops' clock power away. A workload simulated from
the logic bench in place of the 0.1 input activity would change only the part above 0.930 mW.

## Not done

- Hold and setup use the flow's one nominal OpenRCX extraction at both corners, not maximum and
  minimum RC.
- Four drivers have no parasitics: the clock tree's dummy loads `clkload0` to `clkload3`, whose
  outputs drive nothing.
- The power figure assumes the input activity above; no simulated workload was used.
