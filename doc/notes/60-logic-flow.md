# The logic's OpenROAD flow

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

## Clock gating

Most registers hold for long stretches, so their clock is gated in the RTL. Each group is
clocked through the kit's latch clock gate (sg13g2_lgcp_1), which the flow's slang front end
selects through the `SYNTHESIS` define. Icarus simulates a latch and an AND gate in its place.

| gate | registers | flip-flops | enable |
|---|---|---|---|
| u_host_gate | control bits except the recalibration request, band override, lock configuration, HOST_RDATA | 26 | an access starts (request high, ACK low) |
| u_search_gate | early, late and k0 bands | 18 | a probe's decision cycle, or the hop cycle |
| u_band_gate | B and the probe phase | 9 | a probe starts |
| u_count_gate | the settle and acquire count | 8 | probe, track, standby or wake, or the state changes |

Each enable is true on every cycle in which its registers can take a new value, so the function
is unchanged. The synchronisers, the state, the lock counts and the outputs other than B stay on
the free clock (44 flip-flops). The kit's clock gate carries its own setup and hold arcs in
Liberty, so OpenSTA times every GATE pin against its clock and the SDC needs no gating check or
generated clock. The good and miss counts are 4 bits wide, because they never pass 15, and the
trip count saturates at `TRIP_COUNT - 1`, the only value that is compared.

## Results

Figures from `signoff sim signoff/moltap.toml flow` on commit 1c6b2f7, from the routed layout with
OpenRCX parasitics. The bench took 8.1 CPU minutes (user plus sys, 6 min 0 s elapsed).

| row (limit) | figure | status |
|---|---|---|
| logic_route (0) | 0 violations | met |
| logic_setup_slow (>= 0 ns) | 4.0248 | met |
| logic_hold_slow (>= 0 ns) | 0.2595 | met |
| logic_setup_fast (>= 0 ns) | 6.3133 | met |
| logic_hold_fast (>= 0 ns) | 0.1106 | met |
| logic_power (<= 1 mW) | 0.8256 | met |

The routed block holds 105 flip-flops (sg13g2_dfrbpq_1), 4 clock gates (sg13g2_lgcp_1) and 48
sg13g2_dlygate4sd3_1 delay cells added for hold. At the typical corner the power splits into
0.393 mW in the flip-flops, 0.275 mW in the combinational cells and 0.158 mW in the clock tree
with its gates. On the same routed block at the slow corner, the gates' enables have at least
5.46 ns of setup slack and 0.688 ns of hold slack (report_checks to each GATE pin in a session of
its own, not part of the bench).

## Power

**Seen:** the first run, with the flow's own clock tree buffers and 40 % utilisation, gave
2.034 mW: the flip-flops 0.824 mW, the combinational cells 0.681 mW and the clock tree 0.529 mW
(buffers up to sg13g2_buf_16).

**Cause:** the clock set the floor. With no input toggling, the routed block of run 2 took
0.930 mW: 0.647 mW in the 124 flip-flops' clock pins, about 5.2 uW each at 100 MHz, and
0.283 mW in the tree. Every register was clocked on every cycle, although the register file,
the counters and the search state hold for long stretches.

**Fix:** clock gating and narrower counters in the RTL (run 3).

| run | commit | change | power_mw |
|---|---|---|---|
| 1 | | stock clock tree buffers, 40 % utilisation, density 0.60 | 2.034 |
| 2 | 2b1fb94 | clock tree of sg13g2_buf_2 and sg13g2_buf_4 with a 60 um cluster diameter, 55 % utilisation, density 0.70 | 1.779 |
| 3 | 1c6b2f7 | four latch clock gates over 61 flip-flops; good and miss counts cut from 8 to 4 bits and the trip count from 8 to 1; probe phase kept in 3 bits where synthesis had made it one-hot in 7 | 0.8256 |

Run 2 cut the tree from 0.529 to 0.283 mW and left the slack within 0.05 ns of run 1. Run 3
removed 19 flip-flops and took the clock away from 61 of the rest on most cycles, and the
tree now drives 44 flip-flops and 4 gates from its root. The same run 3 block takes 0.448 mW
with no input toggling (report_power in a session of its own). Its setup slack at the slow corner fell from 5.153 to 4.025 ns. The worst
path now runs from HOST_WE through five hold delay cells into ctrl_override, which the gate clocks
about 0.12 ns later than the free-clock registers; run 2's worst path was not compared.

The logic bench (0 failures in 29 cases) and the reset test pass on commit 1c6b2f7, run with
`signoff sim signoff/moltap.toml logic` and `signoff sim signoff/moltap.toml reset`. The planted
fault logic_hop_keeps_lock, applied to a copy of that commit, still gives 3 failures in the logic
bench.

## Not done

- Hold and setup use the flow's one nominal OpenRCX extraction at both corners, not maximum and
  minimum RC.
- Nine drivers have no parasitics in run 3 (four in run 2): the clock tree's dummy loads
  `clkload0` to `clkload8`, whose outputs drive nothing.
- The power figure assumes the input activity above; no simulated workload was used. OpenSTA
  estimates each gate's enable as open for a share of the cycles (0.25 host, 0.08 search, 0.31
  band, 0.45 count) from inputs it takes as independent. In lock, the host, search and band
  gates are closed on nearly every cycle, while the count gate is open through probing, tracking
  and wake.
- The new RTL was not compared with the old one by a formal equivalence check; the logic bench
  and the reset test are the checks that were run.
