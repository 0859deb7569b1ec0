# moltap logic

The logic (`rtl/moltap_logic.sv`, with the synchroniser `rtl/moltap_sync.sv`) chooses the band of the
delay line, presets VCTRL, hands the loop over to the sampler, and reports lock. It runs on CLK_LOGIC,
which is CLK/4 (100 MHz at most). It reads the lock flops D4, D7, D8 and D9 and the window comparators
HI and LO, and it drives the band code, the preset switch and the share and launch enables. The code
width NB is a parameter; the product uses NB = 6 (64 bands).

## Reading the line

The lock flops sample TAP4, TAP7, TAP8 and TAP9 on TAP0, delayed by two kit inverters that cancel the
flops' setup time. Because the line is launched on alternate phases, each flop reads the line's delay
modulo 2Tp. A flop reads high when its tap's edge has not arrived by the next TAP0 edge, to within
about 10 ps at tt and ss (design description, "Lock detector"). The logic bench moves every delay by
that offset, which its line tables carry (`flop_offset_s`), before the flops read it.

| reading | meaning |
|---|---|
| D8 high | late: the line's delay is at least Tp |
| D7 low and D9 high | within the lock window (TAP7 done, TAP9 not yet, about ±Tp/8) |
| D4 low | TAP4 done: rejects a line that sits at 3Tp, which the other flops read as in lock |

A probe reads "late" when D8 is high or D4 is high. HI means VCTRL is above VREFH (the band is too
slow), LO means VCTRL is below VREFL (the band is too fast). All six inputs, the STBY pin and the host
request pass two-flop synchronisers.

## Normal operation

After reset the logic starts a full search on its own (CTRL.EN resets to 1). Reset holds PRE high
with PRESEL at VREFH, so VCTRL charges toward the range check's preset while RST_N is low. Hold
RST_N low for at least 100 ns after VDD, EN and CLK_IN are steady: from VCTRL at 0 V, as at
power-up, VCTRL is then within 0.1 mV of VREFH by the range check's decision at the slowest
crossing (ss, -40 C, 1.14 V; design description, "Bias and window").

1. Range check: band 0 preset to VREFH. Late here sets OOR_SHORT and the search stops.
2. Search at the slow edge VREFL: band 0, then bands 1, 2, 4, 8, ... (the last capped at the top band)
   until the first late reading, then a binary search between the last early probe and that late one
   for k0, the lowest band late at VREFL. No late reading up to the top band sets OOR_LONG.
3. Centring at VSTAR: k1 is the first band from k0 upward that is late at VSTAR (the top band if none).
   If k1 > k0 and band k1 is late at VQH as well, the band is k1 - 1, else k1.
4. Track: the chosen band is preset to VSTAR, PRE is released and SHARE_EN raised. After a settling
   count the logic checks the lock window every cycle. LOCK rises after N checks in a row that are
   within the window with D4 done, HI and LO low.

Every probe loads its band and preset with PRE high, waits SETTLE cycles for the preset to settle, and
then decides on the synchronised reading. The synchroniser takes the lock flops 14 CLK_LOGIC cycles
after PRESEL changes (140 ns at 400 MHz), when a step across the whole window has settled to within
0.9 mV at every corner and crossing that was run (design description, "Bias and window"). No probe lies beyond twice a band already read early, so the
modulo-2Tp reading cannot lead the search to a band at 3Tp. The rule is the one of `model/bandrule.py`,
and the logic bench checks that the RTL chooses the same band.

After OOR_SHORT or OOR_LONG the launch stops and the logic waits for CTRL.RECAL (or for CTRL.EN to
fall and rise again) before it searches again, so a period out of range never starts an endless search.

While locked, M missed checks in a row (out of the window, or D4 not done) drop LOCK and start a full
search. A full search also starts when the host sets CTRL.RECAL, for example after it changes the
memory clock's frequency.

## Window trips

A window trip is HI or LO on TRIP_COUNT synchronised readings in a row while locked. It means that the
lock point has drifted past a window edge. There the loop's root leaves its range and the static error
grows, while the line can still sit well inside the ±Tp/8 of the lock flops. LOCK therefore falls on
every trip, whether or not a hop follows. What happens next depends on CTRL.HOP_EN, which resets to 0.

### Band hop with a grant

With CTRL.HOP_EN set, the logic hops:

1. LOCK falls; the band does not move until the next cycle.
2. On HI it walks down from the present band at VSTAR to the first band that reads early, then applies
   the VQH test to the band above it. On LO it centres upward from the present band as in step 3 of the
   search. Either way it lands on the band whose delay at V* matches the present delay, which can be
   several bands away.
3. The new band is preset to VSTAR and tracked; LOCK rises again after the settling count and N good
   checks, exactly as after a search.

LOCK is never high while the band changes or while PRE loads VCTRL: a full search that starts from lock
also lowers LOCK one cycle before it moves the band.

### Trip without a grant

Without a grant the logic lowers LOCK and raises HOP_REQ on the same edge and goes to state 9. It keeps
the band, PRE stays low and SHARE_EN high, so VCTRL keeps following the line. HOP_REQ stays high for as
long as the trip lasts. The logic does not time out into a search, so you choose between a grant and
CTRL.RECAL. From state 9:

- When the trip clears, HOP_REQ falls and LOCK returns after N good checks in a row, as in acquisition,
  on the same band.
- When you set CTRL.HOP_EN while the trip lasts, the hop starts on the next cycle through state 4 and
  runs as a granted hop does. HOP_REQ falls as it starts, and LOCK returns after the new band's settling
  count and N good checks.
- M missed checks in a row still mean loss of lock and start a full search.
- Standby is taken as from lock, and HOP_REQ falls. After the wake the logic acquires in track (state 2).
  If the trip still lasts there, it blocks LOCK without raising HOP_REQ, and after ACQUIRE_MAX cycles the
  logic starts a full search as after any acquisition that fails. The logic bench has no case for this.

The logic takes the same path when no hop is possible, under CTRL.OVERRIDE or on HI in band 0 or LO in
the top band. A grant then changes nothing, and the logic waits in state 9 until the trip clears.

This is what you read on a trip past a window edge:

| situation | LOCK | HOP_REQ | STATE |
|---|---|---|---|
| locked, no trip | 1 | 0 | 3 |
| trip lasting, no grant | 0 | 1 | 9 (STATUS reads 0x98) |
| trip cleared, re-acquiring | 0 | 0 | 9 |
| late grant, hop under way | 0 | 0 | 4, then 1 (probes) and 2 (track) |
| locked again | 1 | 0 | 3 |

## Standby

Standby is requested by the STBY pin or by CTRL.STBY, and it is taken in any state that runs the line:
track, locked, a trip without a grant (state 9), wake, and a probe of a search or of a band hop. The band
and CCTRL's charge are kept, LOCK and HOP_REQ are low, and every check and trip is ignored.

- STBY pin: phase_gen re-times the pin on CLK, opens the share and stops the launch. The logic leaves
  SHARE_EN and LINE_EN high, so that the first share after wake comes by CLK cycle 3 (phase_gen's own
  count) and not after the logic's synchronisers.
- CTRL.STBY: the logic itself lowers SHARE_EN, then LINE_EN one cycle later, and raises both on wake.

After the synchronised STBY falls, trips are ignored for a further 16 CLK cycles (WAKE_BLANK = 4
CLK_LOGIC cycles), so that droop during standby cannot start a hop or a search. The logic then checks
the window again and raises LOCK after N good checks.

**Standby during a search.** A standby request, by the pin or by the register, that arrives while a
search (or a hop) is probing holds the search at once: STATE goes to 5, the band, the preset (PRE stays
high, so VCTRL sits at the probe's preset and does not droop) and the bounds already found are kept, and
no reading is decided on while the line is stopped. The pin stops the launch in phase_gen; the register
lowers LINE_EN (SHARE_EN is already low in a probe). After the wake the logic returns to the probe it was
in and repeats it from the start of its settling count (SETTLE), so its decision reads flops clocked by a
running line on a settled preset; the search then goes on and ends on the band rule's band, as it would
have without the standby. The lock flops and STBY pass the same synchroniser, so a decision taken while
the synchronised pin still reads low rests on flops that were clocked before the launch stopped.

The search holds rather than deferring the request until the band is chosen. The pin acts in phase_gen,
not through the logic, and stops the launch within a few CLK cycles whatever state the logic is in.
Deferring it would need a gate from the logic into phase_gen, and the pin's effect would then wait on the
sequencer for up to about 200 CLK_LOGIC cycles, which you would not expect of a standby pin and could not
rely on before stopping CLK. The hold takes either request at once and shows state 5 like any other
standby, so the clock-stop rule below holds during a search as well. It costs one probe after the wake,
not a new search, because the bounds already found were read on a running line, and a change of period
is announced with CTRL.RECAL. The register follows the same rule as the pin, so that both requests behave
alike.

CLK may stop only in standby, and only once STATUS reads state 5. The logic is clocked from CLK, so with
the clock stopped it keeps its state with LOCK low; a clock stopped outside standby would leave LOCK as
it was.

## Ports

| port | direction | meaning |
|---|---|---|
| CLK_LOGIC | in | CLK/4 |
| RST_N | in | reset, asserted asynchronously, released on CLK_LOGIC |
| D4, D7, D8, D9 | in | lock flops (high: edge not yet arrived) |
| HI, LO | in | VCTRL above VREFH, below VREFL |
| STBY | in | standby pin (the same net that phase_gen re-times) |
| HOST_REQ, HOST_WE, HOST_ADDR[1:0], HOST_WDATA[7:0] | in | register request |
| HOST_ACK, HOST_RDATA[7:0] | out | register acknowledge and read data |
| B[NB-1:0] | out | band code |
| PRE | out | VCTRL loaded from the preset |
| PRESEL[1:0] | out | preset: 0 VREFL, 1 VSTAR, 2 VQH, 3 VREFH |
| SHARE_EN | out | the sampler may share onto VCTRL |
| LINE_EN | out | the line is launched; phase_gen re-times it on CLK with STBY, so low stops the launch and the shares as the STBY pin does |
| LOCK | out | locked |
| OOR_SHORT, OOR_LONG | out | the period is shorter or longer than the line reaches |
| HOP_REQ | out | a lasting window trip waits for a hop grant (LOCK is low meanwhile) |
| STATE[3:0] | out | sequencer state (table below) |

## Registers

The host writes or reads one 8-bit register per access with a four-phase handshake. It sets HOST_ADDR,
HOST_WE and HOST_WDATA, raises HOST_REQ and holds them until HOST_ACK rises. HOST_RDATA is then valid,
and the host lowers HOST_REQ; HOST_ACK falls in turn.

| address | register | access |
|---|---|---|
| 0 | CTRL | read and write |
| 1 | BAND | read: the present band; write: the band used with CTRL.OVERRIDE |
| 2 | STATUS | read only |
| 3 | LOCKCFG | read and write |

| CTRL bit | name | reset | meaning |
|---|---|---|---|
| 0 | EN | 1 | run; low stops the launch and holds the logic idle |
| 1 | STBY | 0 | standby by register |
| 2 | RECAL | 0 | write 1 to request a full search; reads 1 until the search starts |
| 3 | HOP_EN | 0 | grant locked band hops; set while a trip lasts, it starts the hop |
| 4 | OVERRIDE | 0 | at the next start or RECAL, track the band written to BAND instead of searching; no hop and no search on loss of lock |

| STATUS bits | meaning |
|---|---|
| 0 | LOCK |
| 1 | OOR_SHORT |
| 2 | OOR_LONG |
| 3 | HOP_REQ |
| 7:4 | STATE |

| LOCKCFG bits | reset | meaning |
|---|---|---|
| 3:0 | 8 | N, good checks in a row for LOCK (0 counts as 1) |
| 7:4 | 4 | M, missed checks in a row for loss of lock (0 counts as 1) |

| STATE | name |
|---|---|
| 0 | idle |
| 1 | probe (a band and preset settling, then a decision) |
| 2 | track, acquiring lock |
| 3 | locked |
| 4 | hop: LOCK dropped, band not yet moved |
| 5 | standby (also a search or hop held in mid-probe) |
| 6 | wake, trips ignored |
| 7 | out of range |
| 8 | LOCK dropped before a full search |
| 9 | window trip without a hop: LOCK low, band kept, tracking |

## Latencies

In CLK_LOGIC cycles (one is 4 CLK cycles); the parameters are those of `moltap_logic`.

| step | cycles |
|---|---|
| input synchroniser | 2 |
| one probe (SETTLE) | 16 |
| track settling after PRE releases (TRACK_SETTLE) | 16 |
| LOCK after the settling count | N (8) good checks |
| acquisition without lock before a new search (ACQUIRE_MAX) | 200 |
| window trip (TRIP_COUNT) | 2 readings in a row |
| HI or LO to LOCK low on a trip, with or without a grant | 2 + TRIP_COUNT = 4 |
| trip cleared to HOP_REQ low, no grant | 3 |
| trip cleared to LOCK, no grant | 2 + N = 10 |
| LOCK low before the band moves, hop or search | 1 |
| loss of lock | M (4) missed checks, plus the synchroniser |
| STBY pin to LOCK low | at most 3 |
| trips ignored after the synchronised wake (WAKE_BLANK) | 4 (16 CLK) |
| a probe held by standby, from the synchronised wake to its decision | SETTLE (16), then the search goes on |
| wake to LOCK, lock window holding | 2 + 4 + N = 14 at least (56 CLK); the logic bench measures 16 |
| first share after wake by the STBY pin | phase_gen: CLK cycle 3 |
| register access to HOST_ACK | 3 |

A search takes one probe for the range check, one per search and centring read, and one to preset the
chosen band, so about 10 to 12 probes (160 to 190 cycles) for 64 bands.

## Benches

| command | what it runs | figures |
|---|---|---|
| `signoff sim signoff/moltap.toml logic` (`make logic`) | `tb/logic_bench.py`: the RTL in Icarus under cocotb, its loops closed around the phase-domain model | `failures`, `cases` |
| `signoff sim signoff/moltap.toml reset` (`make reset`) | `tb/reset_bench.py`: `tb/reset_tb.sv` in Icarus | `unknown_outputs` |

The logic bench builds the RTL with NB taken from the line table of each group of cases, so the 64-band
tables drop in without a change to the bench. Its model of the analog part (`model/linetable.py`)
interpolates T(k, V) between VREFH and VREFL from a table in `tests/cases/`, which `tools/line_table.py`
writes from the line bench's log (`make line_tables`); reads the lock flops modulo 2Tp; and updates
VCTRL once a reference cycle by V[n] = (1 - B) V[n-1] + B clip(V* + S e), with S scaled per band so
that the root sits near 0.62. A preset settles with a 20 ns time constant.

Every case checks, on every cycle, that no output is unknown, that LOCK is never high while PRE is high
or while the band changes, that LOCK does not stay high for more than 12 cycles while the line's true
delay (not modulo 2Tp) lies outside the lock window, and that no search probe lies beyond twice a band
read early. It also checks that LOCK and HOP_REQ are never high together, and that LOCK is low once the
model has driven HI or LO high for 2 + TRIP_COUNT cycles in a row. Each case adds its own checks; a
failing case stays in the list and counts in `failures`.

The trip cases move the lock point by scaling the whole line slowly, over 2000 cycles, from its lock
near V* to 40 mV past a window edge. The line stays inside its true lock window throughout, so D7 and D9
alone would keep LOCK, and each case checks that it does.

| case | what it checks |
|---|---|
| start_400mhz, start_200mhz | lock on the band rule's band, held 200 cycles with VCTRL inside the window, one search |
| cold_start_ss_400mhz | the same on the ss table at 2.5 ns |
| tp_at_band_edge | Tp just inside the slow edge of the middle band; the lock within a quarter window of V* |
| period_sweep | 11 periods from 2.5 to 5.0 ns, each from reset: lock on the rule's band, one search each |
| tp_in_search_gap | Tp between band k-1 at VSTAR and band k at VREFH |
| out_of_range_short, out_of_range_long | the right flag, one search, no LOCK |
| start_at_3tp | band 0 at about 3Tp: OOR_SHORT through D4 |
| step_x3_unrequested | the period falls to a third while locked: LOCK falls, OOR_SHORT, two searches in all |
| recal_400_200_400 | 400 to 200 MHz and back, each with CTRL.RECAL |
| warmup_hop_granted, warmup_hop_refused | the line 30 % slower over 4000 cycles: hops counted, each to another band, no search, lock at the end; without a grant no hop and HOP_REQ raised (and read in STATUS) with LOCK low |
| trip_past_vrefh_no_grant (400 MHz), trip_past_vrefl_no_grant (200 MHz) | no grant: LOCK falls exactly 2 + TRIP_COUNT cycles after the first trip, then state 9, HOP_REQ and STATUS 0x98 while the trip lasts 300 cycles more, band kept, no hop or search; drifted back, HOP_REQ falls 3 cycles and LOCK returns 2 + N cycles after the trip clears, on the same band |
| trip_past_vrefh_late_grant (400 MHz), trip_past_vrefl_late_grant (200 MHz) | the same trip, then CTRL.HOP_EN written: one hop, started by the end of the write, to a faster band on HI and a slower one on LO, landing on the band rule's band for the line as it is then; LOCK back and held, no search |
| trip_clears_early | three trips of TRIP_COUNT - 1 readings past each edge at 400 MHz (the line stepped back as VCTRL crosses): LOCK held in state 3, HOP_REQ never raised, band kept |
| standby_clock_stop | standby with CLK stopped for 10 µs and 10 mV of droop: band kept, no search, LOCK back within 40 cycles |
| standby_near_vrefh, standby_near_vrefl | VCTRL 3 mV inside a window edge, then 10 mV of droop outward in standby: no hop (hops granted), no search |
| standby_by_register | CTRL.STBY: share and launch off, LOCK low, band kept; LOCK back within 40 cycles of the wake |
| standby_pin_probe_early, standby_pin_probe_late | STBY pin raised 2 cycles into the search's probe of band 2 (early) or band 8 (late) at VREFL, 400 MHz, 10 µs of standby: state 5 with the band kept, then after the wake one search in all, lock on the band rule's band, no OOR flag at any time |
| standby_register_probe_early, standby_register_probe_late | the same with CTRL.STBY written as the probe loads; share and launch off in standby |
| disable_and_enable | CTRL.EN low: idle with the launch off; a new search when it rises |
| reset_mid_search | RST_N between clock edges in mid-search: outputs at their reset values at once, then a normal lock |
| band_override | CTRL.OVERRIDE with RECAL: lock on the band written to BAND without a search, registers read back |

The reset test drives every input unknown with RST_N low, with and without a running clock, then releases
reset with known inputs, and asserts it again between clock edges in mid-run. It counts each output that
shows X or Z at any check.

## Results

From `signoff sim signoff/moltap.toml logic` and `signoff sim signoff/moltap.toml reset` on commit
a4dc1d9, on the model with the 64-band line tables that `tools/line_table.py` wrote from the line bench
at tt and ss (schematic, nominal):

| figure | value |
|---|---|
| logic.cases | 29 |
| logic.failures | 0 |
| reset.unknown_outputs | 0 |
| search to LOCK at tt (start, recal, band-edge and gap cases) | 230 to 362 cycles |
| wake to LOCK, STBY pin | 16 cycles |
| wake to LOCK, CTRL.STBY (from the register acknowledge) | 9 cycles |
| wake to LOCK after standby in a search at 400 MHz (probe of band 2 or 8, pin or register) | 149 to 188 cycles, on the rule's band 8 |
| warm-up hops at 3.3 ns, line 30 % slower | 2 (band 15 to 12, 12 to 9), no search |
| largest lock position over the period sweep | 0.27 half-windows from V* |
| HI or LO to LOCK low, four trip cases | 4 cycles |
| static error at the end of the drift, past VREFH at 400 MHz and past VREFL at 200 MHz | +19.4 ps, -39.3 ps |
| trip cleared to LOCK, no grant, both edges | 10 cycles |
| late grant past VREFH at 400 MHz, 1193 cycles into the trip | band 8 to 4, LOCK 134 cycles after the write |
| late grant past VREFL at 200 MHz, 989 cycles into the trip | band 30 to 40, LOCK 214 cycles after the write |

