Design review of moltap
=======================

This table keeps every fault found by reading the moltap plan against the specification
(R1 to R12), by reading the netlists, benches and logs of a clean-clone run of the first
closed loop (R13 to R20), by reading the revised plan (R21 to R25), and by reading the corners
work with a clean-clone run of it and added cases of the logic bench (R26 to R30), and by reading
the blocks that those reviews had not read (R31 to R35). Four cases
found in a second reading of the first plan follow in their own table. Each fault is shown with a
concrete failing case, and the plan carries its fix. No limit was eased for any of them.

Each row gives the failing case, its severity, the fix (or the reason for none), the test or
run that covers it and its status on the main branch. Severity is one of these:

- **high**: a binding row of the specification fails, or the line locks wrongly or not at all,
  at some corner or condition it must meet.
- **medium**: a figure is measured wrongly or a margin is lost, so a failure can pass unseen or
  a good loop can fail its test.
- **low**: a cost in CI time or a gap in a test, with no effect on the circuit.

A status reads **done** when the fix is on main and its test or row passes, **open** when the
fix, or part of it, is missing or its row is unmet, and **not built** when the part that
carries the fix does not exist yet. Figures in the status column come from the clean-clone
``make test`` run that README, Results names, unless another record is named; where a status
says "README, Results", the figures are in that table. Line and loop figures are from the schematic (no layout
exists yet). Figures marked "model" come from the phase-domain model, whose parameters are
taken from schematic block simulations at the same corner. Corners are given in the order
tt / ss / ff, at 400 MHz unless stated. Every unmet row is also listed in ``signoff/pending``.

Findings R1 to R25
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The search stops at the first band that is early at one preset, so the lock can land a
       whole band step away from V*. With 8 bands (steps of about 14 %, 330 ps at 2.5 ns) and
       A = 10, the last-tap error is 30 ps from this term alone, over the 25 ps limit.
     - high
     - Finer bands (64, B0 to B5), a centring step that puts the lock point within a quarter
       window of V*, and V* taken from a replica of the sampler.
     - Model bench (``static_err_ps``, ``lock_pos``). Row ``tap8_error`` at every corner.
       ``tests/test_bandrule.py``. A cocotb case with Tp at a band edge.
     - open: the six-bit bank and the centring step are built, and the logic, the line bench and
       the loop bench choose the band by the one rule of ``model/bandrule.py``. ``tap8_error`` is
       met at every corner (16.2 / 15.8 / 14.1 ps) and ``lock_pos`` is 0.19 / -0.05 / 0.21
       half-windows (model; README, Results). V* is not yet taken from a replica of the sampler
       (``vstar_replica``).
   * - R2
     - The root window 0.55 to 0.75 lets B(A+1) move by a factor of 1.8 in all. An unbiased
       NOR's slope moves about 2 times from ff at -40 C to ss at 105 C, and K_DL moves 1.2 to
       1.5 times across a band, so the root would span about 0.46 to 0.79.
     - high
     - The amplifier's slope S from an rppd current into a cap_cmim load (ratio-metric), K_DL
       flattened, the root centred at 0.665 and the spread of A held within 1.6 times.
     - Model bench (``root``, ``a_lo``, ``a_hi``). Row ``loop_root`` at every corner.
     - open: ``loop_root`` is met at tt, ss and ff (0.627 / 0.606 / 0.670, model), but the root at
       VREFL at 200 MHz is -0.50 / -0.29 / -0.48 (README, Results) until the amplifier current
       follows the band code (``amp_current_by_band``).
   * - R3
     - The hold path was not a copy of the data path. The data edge ran through tap_buf,
       tap_split and the NOR, and the hold edge lacked the split and gained phase_gen's gates,
       which puts about 30 ps (tt) and 50 ps (ss) into the last-tap error. TAP0 and TAP8 also
       carried other loads than the middle taps (3 to 5 % spacing error).
     - high
     - The hold edge starts at node 0 of the line and passes a tap_split and replica
       amplifiers identical to the data path's. Non-overlap acts on opening edges only. Every
       tap is equally loaded and lockdet is fed from its own buffers.
     - Sampler bench in the model command (``hold_offset_ps``). Rows ``tap8_error`` at ss and
       ff and ``tap_spacing``.
     - open: the replica hold path is built, every tap carries the same load (R27) and
       ``tap8_error`` is met at every corner (16.2 / 15.8 / 14.1 ps), but ``phase_skew`` is unmet over 30
       seeds (R26).
   * - R4
     - The TSPC divider's Q rises about one gate after it falls (20 ps at tt, 35 ps at ss).
       One VCTRL nulls only the mean, so each phase is off by about 28 ps at ss and the shares
       alternate (about 10 ps peak to peak of ripple).
     - high
     - Both launch edges are re-timed on CLK rising through one rise/fall-balanced path, with
       both slave stacks on complementary clocks of matched delay.
     - Line bench (``phase_skew_ps`` from CLK_IN, 30 seeds). Row ``ripple_jitter`` at every
       corner.
     - open: the launch is re-timed with both slave stacks on matched clocks and sized for
       TAP0's duty, which lies within 6 ps of Tp at tt, ss and ff
       (``doc/notes/32-launch-balance.md``). ``ripple_jitter`` is met at tt only (README,
       Results), and ``phase_skew`` is unmet over 30 seeds.
   * - R5
     - A rule of "changing by less than 2 ps a cycle" fails any loop with a few ps of A/B
       split, and the comparison with the model mixed the static offset into the response.
     - medium
     - Settling is judged per phase (e[n] against e[n-2]). ``dj_pp_ps`` stays peak to peak
       over both phases. ``agree_pct`` is taken per phase on e - e_final.
     - ``tests/test_measure.py`` and ``tests/test_loopfig.py`` (known alternation, settling
       sequence, cycle slip).
     - done
   * - R6
     - A minimum nmos switch at ss with 0.1 V of overdrive is about 29 kOhm. With CR of 20 to
       60 fF its time constant is 0.6 to 1.7 ns against a 50 to 150 ps amplifier edge, so the
       held slope falls 4 to 20 times and follows the switch over corners.
     - high
     - CR is the amplifier's own load and the hold switch sits in its pull-down. There is no
       track switch.
     - Sampler bench in the model command (``held_over_amp_slope``, at least 0.8).
     - done: ``held_over_amp_slope`` is at least 0.98 at every corner at 400 MHz and 0.92 at
       200 MHz (model and loop benches in the run that README, Results names).
   * - R7
     - Nine starve gates of 60 um2 on a mirror node make about 7 pF. At about 150 uA the
       mirror's time constant is about 4 Tp, the roots become 0.82 +- 0.24j and the step
       response misses the first-order model by 34 to 47 %.
     - high
     - The nmos starve gates sit on VCTRL itself and count in C_T. VBP is a fixed rppd mirror.
     - Row ``model_agreement`` at every corner. The share bench prints B with the gates
       included.
     - open: the fix is built, but ``model_agreement`` is unmet on the phase step (see R18).
   * - R8
     - A wake timed by CLK/4 and a synchronised register places the first share at cycle 6 to
       20. A droop of 30 mV times A = 30 is past the amplifier's linear range, so the
       recovery slews and misses 12 cycles.
     - high
     - STBY is re-timed in phase_gen on CLK, the share stays off for 2 CLK cycles and the
       first update comes by cycle 3. The droop is held to 10 mV (2 nA per 2 pF at 105 C,
       gate tunnelling included).
     - Row ``standby_relock`` (model, 105 C, every process) with the logic's wake latencies.
       ``make standby`` on transistors.
     - open: the wake latencies are in the logic (``doc/logic.md``: LOCK 16 CLK cycles after
       wake) and ``standby_relock`` is met in the model at 105 C with the droop read on the whole
       transistor deck in its own standby state (R31; README, Results), but the
       model's relock does not yet take the logic's latencies and ``make standby`` is not built
       (``standby_bench``).
   * - R9
     - The 10 % overlap is measured at the window edges, but the band was decided at PREV.
       Where Tp falls between band k-1 at PREV and band k's fastest delay (about a quarter of
       the range, for example 5.0 ns at ss), the search picks k, HI trips, recalibration
       repeats forever and no out-of-range flag is set.
     - high
     - Each band is decided at its slow edge, then centred (R1). Out of range is set only past
       band 0 or the top band.
     - ``tests/test_bandrule.py``. Cocotb cases with Tp in such a gap and a sweep of periods
       over 2.5 to 5.0 ns.
     - done in the logic: the RTL decides at the slow edge and then centres; the cocotb
       ``period_sweep`` over 11 periods from 2.5 to 5.0 ns passes (model). The
       ``tp_in_search_gap`` case runs, but the 16-band tables have no such gap to test.
   * - R10
     - A warm-up from 27 to 100 C slows the line by 25 to 40 % at fixed VCTRL, more than one
       band reaches. The window trips and a full search from band 0 jumps the taps to
       minimum delay in mid-traffic.
     - high
     - While locked, a window trip moves the band toward the trip with a matching VCTRL
       preset, in place of a full search from band 0. LOCK is low during the hop (case 2), and
       R24 sizes the hop.
     - Cocotb temperature-ramp case. The hop's phase hit is a datasheet figure.
     - done in the logic: a trip while locked hops only with the host's grant, to the band whose
       delay at V* matches, with LOCK low through the hop (cocotb ``warmup_hop_granted``: 3
       hops; ``warmup_hop_refused``: none; model). The planted fault that keeps LOCK high
       through a hop raises the bench's failures from 2 to 4, but signoff cannot count it as
       caught while ``logic_bench`` misses on the ss table (``signoff/pending``).
   * - R11
     - The lock flops, clocked by TAP0, read the delay modulo 2Tp, so a lock at 3Tp looks
       like lock (900 MHz from a wrong clock ratio, or a step from 166 to 400 MHz with no
       request).
     - high
     - D4 (TAP4 sampled at TAP0) must read done for lock and for the first band-0 check.
       Otherwise OOR_SHORT is set.
     - Cocotb cases for both.
     - done: the logic needs D4 done for lock and for the first band-0 check (cocotb
       ``start_at_3tp`` and ``step_x3_unrequested`` pass, model).
   * - R12
     - When the clock stops, the TSPC dynamic nodes drift within microseconds. The logic,
       clocked from them, freezes with LOCK high, and a runt edge at restart can corrupt it.
     - high
     - Weak keepers on div2's dynamic nodes. The clock may stop only in standby (a datasheet
       rule), and the wake follows R8.
     - A div2 bench with a 10 us clock stop at 105 C. A cocotb clock-stop case.
     - done: div2 holds both levels of its dynamic nodes; ``div2_clock_stop`` (runt edges after
       10 us stops at 105 C) is 0 at tt, ss and ff, and the cocotb ``standby_clock_stop`` case
       passes.
   * - R13
     - Sixteen bands on a supply-ratioed window cannot cover the corners. The delay at one
       code and window position spreads 2.2 to 2.7 times from ss to ff, so one corner must
       tune at least 4.3 times where the line gives 2.7 to 3.4 times, and a 10 % overlap at ff
       needs steps of at most 6.3 % where they are 9.1 %.
     - high
     - Six bank bits (B0 to B5, 64 bands) and a window referenced to the loop's V*.
     - Rows ``band_cover_low``, ``band_cover_high`` and ``band_overlap`` at every corner, with
       the band table printed. The logic's code width is a parameter.
     - done: six bank bits (B0 to B5, 64 bands) with a fixed cap on each node and a 40 um VBP
       starve pmos. The band rows are met at tt, ss and ff (README, Results): band 0 at VREFH
       2.261 ns at ss, the top band 5.900 ns at ff, an overlap of at least 12.8 %
       (``doc/notes/13-six-bit-bank.md``; the fixed cap since the floorplan in
       ``doc/notes/47-floorplan-band0.md``). The window is not yet referenced to V* (R14).
   * - R14
     - A is 56 / 269 / 58 at VREFL and about 14 at VREFH, so the root at VREFL is 0.16 / -3.1 /
       0.15, a growing ring at ss wherever drift puts the lock near VREFL. V* is set by the
       sampler and the window by a supply ladder, so the ss lock sits 21 mV above VREFH, where
       A falls to 11.8 and the root rises to 0.806.
     - high
     - The window becomes VSTAR +- dW with VSTAR from a replica of the sampler. Finer bands
       keep the lock near V*. The ramp current comes from dV/R with its mirror's switches
       scaled, and the share gates get full-size dummies.
     - The model prints the root at both window edges, and a project row holds it between 0
       and 1 at every corner.
     - open: the window is a fixed rppd ladder (``vstar_replica``, ``share_charge``). A window
       on a replica of the sampler was tried; its root at VREFL was -2.66 at ss, and the replica
       settled too slowly for the first probes (``doc/notes/12-corner-redesign-trial.md``).
   * - R15
     - CR is the amplifier's own load and precharges when the next edge reaches node 8,
       while share A lasts until QB rises. A line shorter than about 0.8 (Tp - 0.1 ns), as at
       band 0 at ff (1.2 ns), precharges CR while it shares and pushes VCTRL about 130 mV an
       update the wrong way. At ff and 200 MHz VCTRL climbed from 0.71 to 0.98 V in three
       updates and the loop never locked.
     - high
     - Each amplifier's pull-up is gated by its own phase (PH: Q for A, QB for B).
     - Row ``lock_200mhz``. The short run at band 0's fast side (R25).
     - done: each amplifier's pull-up is gated by its phase (PH_A, PH_B). ``wrong_sign_updates``
       is 0 at tt and ff, and the planted fault ``ungated_precharge`` (the gate tied on) makes
       it fail. ``lock_200mhz`` holds at tt, ss and ff (README, Results).
   * - R16
     - The tap spacing sigma is 2.2 % a stage over 10 seeds and the skew reaches 49 ps. The
       starve devices explain under a tenth of that variance. The 0.13 um switching devices
       and the tap buffer's 0.3/0.13 um input decide when a slow edge is seen (sigma about
       11 mV on an edge of 2 to 4 mV/ps), and the two phases pass through different devices.
     - high
     - An attribution run with mismatch off per device group, then longer switching devices
       and larger tap-buffer inputs (sized by R22).
     - Rows ``tap_spacing`` and ``phase_skew`` on 30 seeds. The attribution table in the
       line's notes.
     - open: ``tap_spacing`` (3.20 to 8.57 %) and ``phase_skew`` (0.55 to 40.4 ps) are unmet over
       30 seeds on the six-bit line. An attribution run on a trial stage found the tap buffer's
       input and the switching devices dominant (``doc/notes/12-corner-redesign-trial.md``).
   * - R17
     - The ripple figure is a static A/B split (``split_ps`` 11.5 ps at tt, 20 ps at ff) made of
       terms of tens of ps that cancel at tt only. The launch slave's two stacks are clocked
       one inverter apart, TAP0's duty counts twice, the split paths differ, and a stage's
       rise/fall delay moves 20 to 30 ps per fF of load difference between its two nodes.
     - high
     - Both slave stacks on complementary clocks of matched delay, equal loads on every tap
       and on both nodes of a stage, and a symmetric split.
     - Row ``ripple_jitter`` and the printed ``split_ps`` at every corner.
     - open: ``ripple_jitter`` is met at tt, ss and ff (3.61, 1.72 and 0.12 ps) once the loop errors cross at
       VDD/2 and the tap split's first pull-down matches its two outputs
       (``doc/notes/37-sampler-offset.md``). At 200 MHz the phases settle 42.1 / 55.4 / 10.9 ps apart
       (tt / ss / ff), the first pre-stage's answer to the sharp launch edge, which the loop
       passes 2/(1+r) times (R28; attribution and seven attempts in
       ``doc/notes/35-split-at-200mhz.md``). With equal tap loads (R27) the loop locks at 200 MHz
       at every corner (README, Results).
   * - R18
     - The model takes the held level's rails as 0 and VDD, sweeps the sampler over +-60 ps
       against a 156 ps step, and estimates the share instant. The phase step saturates the
       amplifier, and the model then disagrees with the transistors by 67 to 153 %.
     - high
     - A held-level table measured over +-(Tp/16 + 50 ps), and the share instant measured
       with SHARE_EN on.
     - Row ``model_agreement`` at every corner. A test per stability region of the model's
       own simulation (``tests/test_pdmodel.py``).
     - open: ``model_agreement`` is unmet on the phase step (35.3, 64.3 and 31.1 % at tt, ss and
       ff; README, Results), down from 68.0, 97.4 and 59.3 % since the share bench reads B and
       the share gates' charge at the lock point (R31). The held-level table and the measured share instant are in the
       model; five attempts are recorded in ``doc/notes/41-model-agreement.md``.
   * - R19
     - The loop's preset is never compared with VCTRL, and it is lost before the first
       launch (preset 0.632 / 0.642 / 0.642 V, VCTRL at the first launch 0.524 / 0.580 /
       0.538 V), so each run starts from an unintended error of 1.4 to 1.9 ns. An ``.ic`` on a
       missing node is only a warning, and a time-step abort or a short run is not caught.
       The line bench stops one secant step short (every seed -0.4 % off Tp), and the line and
       loop benches pick bands by different rules.
     - medium
     - Start from the circuit's own preset (PRE held while bias and dividers settle, then
       released), check the start, catch those messages and the end time, iterate to 0.05 %
       and use one band rule.
     - Tests of the measurement code with an aborted run and a misnamed node.
     - done: the loop bench holds PRE high with SHARE_EN low for four CLK cycles and releases
       both at a known edge, with the preset chosen by PRESEL (VREFL at 400 MHz, a late start;
       VREFH at 200 MHz, an early start) in the band of the logic's rule. It fails unless VCTRL
       at the first counted launch is on the preset within 2 mV and ``start_err_ps`` is at least
       100 ps of the set sign (``doc/notes/36-loop-start.md``). Every bench catches
       ``timestep too small``, ``aborted`` and ``IC on non-existent node`` and checks its end
       time. The line bench iterates VCTRL to 0.05 %, and the line, model and loop benches read
       the line alone the same way and pick the band by the logic's rule.
   * - R20
     - While the clock runs, div2's evaluate stack pulls its first node low against a 0.5 um
       reset device in each CLK-high phase, so QN goes to mid-rail and CLK_LOGIC may glitch
       during reset.
     - medium
     - An nmos on RST_N in series with the evaluate stack.
     - A div2 reset bench at every corner (Q, QN and CLK_LOGIC quiet while RST_N is low).
     - done: an nmos on RST_N in series with the evaluate stack; ``div2_reset_quiet`` is met at
       tt, ss and ff.
   * - R21
     - The lock flops read the delay modulo 2Tp. Probing code 32 first at ss gives a slow edge
       near 7.2 ns, read as early, and the search climbs to a band at 3Tp (band 35 at ss, 50
       at tt, where the right bands are 0 and 6). D4 then never lets LOCK rise, the search
       repeats forever and no out-of-range flag is set.
     - high
     - Probes 1, 2, 4 and so on from band 0 until the first late reading, then a binary
       search inside that interval. D4 not done counts as late, and the model's lock flops
       read modulo 2Tp.
     - ``tests/test_bandrule.py`` (no probe passes twice a band read early). Cocotb cases for
       a cold start at ss at 400 MHz and for a step from 200 to 400 MHz.
     - done: the logic probes 1, 2, 4, ... from band 0 and counts D4 not done as late (the
       bench's probe monitor; ``recal_400_200_400`` passes, model). ``cold_start_ss_400mhz``
       locks on band 0 of the 64-band ss table (``logic_bench`` 0 failures of 24 cases).
   * - R22
     - The per-edge mismatch budget counted half the edges. The phases share none of their
       32 inverter edges (4.0 ps at 0.45 % an edge), and the node-8 buffer's threshold offset
       moves rise and fall oppositely, so it counts twice (1.9 to 3.9 ps more). The worst of
       30 seeds then reaches 10 to 13 ps.
     - high
     - A budget of 0.5 ps (0.32 %) an edge, with switching devices and tap-buffer inputs at a
       threshold sigma of 1 to 2 mV, checked at ss band 0 before the line is drawn.
     - Row ``phase_skew`` on 30 seeds. The attribution table.
     - open: ``phase_skew`` is unmet over 30 seeds (worst 40.4 ps on the six-bit line).
   * - R23
     - K_DL at one V* is proportional to the band's delay, so A doubles from 400 to 200 MHz
       while B stays. The root is then 0.33 at the lock point and -0.46 at VREFL at the design
       centre, below -0.8 at the high end of A's spread, and an A/B offset reaches the tap
       multiplied by up to 12.
     - high
     - The amplifier's slope scales with the band code (IAMP from a current DAC on the upper
       code bits, or a switched CR), holding A times B within 1.6 times from 2.5 to 5 ns.
     - The root at both window edges, at 200 MHz as well as 400 MHz.
     - open: IAMP does not follow the band code. The model prints the root at both window edges:
       in (0, 1) at 400 MHz at every corner (``root_lo`` 0.19 to 0.35), but ``root_lo`` is
       -0.50, -0.29 and -0.48 at 200 MHz (README, Results), so no project row holds it yet
       (``amp_current_by_band``).
   * - R24
     - At 200 MHz one of 64 bands is 1.7 to 2.1 % of the delay, and after a hop the lock sits
       one step inside the window edge, so a warm-up from 27 to 100 C hops 7 to 15 times, each
       time with a grant and LOCK low.
     - medium
     - Hop to the band whose delay at V* matches the present delay and preset VCTRL to VSTAR
       (2 to 5 bands at once).
     - The cocotb temperature-ramp case counts the hops.
     - done: the logic hops to the band whose delay at V* matches the present delay and presets
       VSTAR. On the 64-band tt table the warm-up ramp (``warmup_hop_granted``, model) hops
       twice, 15 to 12 and 12 to 9, and the refused case keeps band 15 with no hop.
   * - R25
     - A loop run started at band 0's fast side cannot lock on transistors without a search
       (about 300 cycles, ten loop runs long), and at ss band 0 is slower than the region the
       run must reach.
     - low
     - A 12-cycle transistor run in track at tt and ff at band 0's fast side, which checks
       that every share moves VCTRL toward a slower line.
     - ``wrong_sign_updates`` = 0 from that run.
     - done: the 12-cycle run in track from band 0 at VREFH (``wrong_sign`` bench) gives
       ``wrong_sign_updates`` 0 at tt and ff.

Findings R26 to R30
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R26
     - Line bench, tt, 30 seeds on the six-bit line at band 9: phase_skew 0.39 to 57.4 ps (rms
       24 ps, nominal 1.4 ps) and tap_spacing 2.36 to 9.92 %. A threshold offset of a switching
       device or of the node-0 and node-8 tap-buffer inputs moves an edge by the offset over the
       starved slew, with opposite signs on the two phases. The reason given for stopping, that
       four times the node load cannot be carried by the range at ss, was not shown: a stage
       built as several in parallel keeps its range.
     - high
     - Attribute the present line's spacing and skew by device group (the kit's ``mm_ok=0`` per
       group, a few fixed seeds each), size the dominant groups once for both rows at about four
       times the node load, count the added gate load on VCTRL in B and A with CCTRL shrunk to
       match, and keep the line within 1.2 mW at tt and 400 MHz. This sizing follows once every
       part of the specification is built.
     - Rows ``tap_spacing`` and ``phase_skew`` (line bench, 30 seeds at tt). The attribution
       table in the line's note.
     - open: the sizing from the attribution is not started (it follows once every part is
       built). ``tap_spacing`` and ``phase_skew`` are unmet on 30 seeds (README, Results). The
       pending reasons give the measured spread and the three sizing attempts of
       ``doc/notes/12-corner-redesign-trial.md``, without the claim about the range.
   * - R27
     - Line bench, nominal: ``spacing_err_pct`` 4.37 / 6.02 / 3.13 %, and at ss the loop's two
       phases sit at -24.5 and -26.3 ps (``tap8_error`` 26.6 ps). TAP0 drives lockdet's four
       flip-flop clocks, a dummy flip-flop's clock and 6 fF of wire, where TAP1 to TAP8 drive four
       clock inputs and no wire, so the first spacing is short.
     - high
     - Every controller tap, TAP0 included, drives the same load, and lockdet's clocks are fed
       so that no node of the line carries more than another. The sizing from the attribution
       follows with R26.
     - Row ``spacing_nominal`` (the project's own, at most 1 % at tt, ss and ff). Rows
       ``tap_spacing`` and ``tap8_error``.
     - done: every tap carries four clock pins and 6 fF of wire (lockdet's on TAP0, XFD0 and
       three dummies on TAP9), and ITAP0 runs the same wire as ITAP8
       (``doc/notes/11-tap0-load.md``). ``spacing_nominal`` is 0.212 / 0.404 / 0.144 % and
       ``tap8_error`` 16.2 / 15.8 / 14.1 ps (README, Results). The mismatch rows stay open with R26.
   * - R28
     - 200 MHz, ss: split 55.3 ps, and ``lock_200mhz`` fails. With edge offsets of +-δ/2 on the
       two phases the loop settles at +-δ/(1+r), a split of 2δ/(1+r): 1.6δ at the 200 MHz lock
       points (r = 0.17 to 0.24) and 3.3 to 5δ at root_lo = -0.39 to -0.62. The split note took
       the loop's excess over the split deck for an offset of the samplers.
     - high
     - The root in (0, 1) at both window edges at 200 MHz (the amplifier current scaled by the
       band code), and δ removed where it arises, at the first pre-stage's step from the sharp
       launch edge to the first starved edge.
     - ``tests/test_pdmodel.py`` (alternating offsets settle at 2δ/(1+r) at r = 0.64, 0.2 and
       -0.5). The loop bench prints the root and the loop's gain on the split beside
       ``split_ps``. Row ``lock_200mhz``.
     - open: the model test passes, the split note gives the loop's gain, and the loop bench
       prints it beside ``split_ps``. The amplifier current that follows the band code and the
       first pre-stage's δ are not built. At 200 MHz the loop locks at every corner, with
       ``split_ps`` 42.1 / 55.4 / 10.9 ps (README, Results).
   * - R29
     - Cocotb around the model: the STBY pin raised while the search probes band 2 at 400 MHz
       makes the probe read frozen "early" lock flops, double to the top band, set OOR_LONG with
       the launch off and stay out of range after the wake; raised while probing band 8, it picks
       band 5 and relocks at the VREFL edge.
     - high
     - A standby request, by the pin or the register, holds the search in mid-probe (state 5,
       band, preset and bounds kept, PRE high) and repeats the held probe from the start of its
       settling count after the wake.
     - Cocotb cases ``standby_pin_probe_early``, ``standby_pin_probe_late``,
       ``standby_register_probe_early`` and ``standby_register_probe_late``.
     - done: the four cases pass, and the logic bench runs 24 cases with 0 failures (cocotb,
       model).
   * - R30
     - A nominal line-bench run whose band rule ends out of range printed a message and exited
       0 with no spacing or skew. At ff, 105 C and 1.14 V the whole run failed with "no TAP8 rise
       after TAP0's at 1.88e-08 s": the launch was counted by its own edges, and where the reset
       release left no launch edge the sixth edge was a period later, so its TAP8 edge fell after
       the stop time.
     - medium
     - The run fails when the rule ends out of range. Launches are counted from CLK_IN's rising
       edges, and a delay is read only from a TAP0 edge whose TAP8 edge the run holds.
     - ``tests/test_line_bench.py`` (a line table whose rule ends out of range, short and long).
       ``tests/test_linefig.py`` (the launch counted from the clock with and without the reset
       edge; a pair that the run does not hold fails).
     - done: both tests pass. The crossing at ff, 105 C and 1.14 V now completes (line bench on
       commit c463196, schematic, nominal: band 12, ``spacing_err_pct`` 0.176 %,
       ``phase_skew_ps`` 11.1). That skew is over the 10 ps of ``phase_skew``, whose samples run
       at tt; the crossing is kept with the other crossings in ``signoff/pending``.

Cases of the second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With one starved inverter a stage, a tap spacing is either a falling delay set by
       VCTRL or a rising delay set by the fixed VBP. The spacings alternate as soon as VCTRL
       leaves the point where both are equal, and miss +-4 %.
     - high
     - Each dl_stage is two starved inverters, so every spacing holds one falling and one
       rising delay on either phase. Dummy inverters on the inner node copy the outer node's
       load.
     - Row ``tap_spacing`` (line bench, 30 seeds). The spacing at the window's edges.
     - open: the two-inverter stage is built and every tap carries the same load, so the
       nominal spacing is 0.212 / 0.404 / 0.144 % (``spacing_nominal``), but ``tap_spacing`` is unmet over 30 seeds
       (8.57 % worst, R26). The spacing at the window's edges is not measured
       (``spacing_window_edges``).
   * - 2
     - LOCK stays high while a band hop moves the taps.
     - high
     - LOCK falls before the band changes and rises again a fixed settling count after PRE
       releases.
     - Cocotb temperature-ramp case.
     - done in the logic: LOCK falls a cycle before any band change and rises a fixed count
       after PRE releases; the bench fails any cycle with LOCK high during a band change or with
       PRE (cocotb, model).
   * - 3
     - The VCTRL droop of a standby trips the window at the wake and starts a full search.
     - high
     - Trips are ignored in standby and for 16 CLK cycles after the wake, then sampled
       afresh.
     - Cocotb standby case with VCTRL just inside each window edge.
     - done in the logic: window trips are ignored in standby and for 16 CLK cycles after wake
       (cocotb ``standby_near_vrefh`` and ``standby_near_vrefl`` pass, model).
   * - 4
     - The phase-step comparison divided by the error of the cycle that holds the step,
       which is the step itself, so ``agree_pct`` measured the step and not the response.
     - medium
     - The loop bench skips the cycle that holds the step and divides by the first error
       after it.
     - ``tests/test_measure.py`` (``agree_pct`` with a skip). Loop bench.
     - done

Findings R31 to R35
-------------------

A reading of the blocks that the earlier reviews had not read (bias, pd_amp, cs_filter, vwin,
lockdet, div2, phase_gen, the top level, its wire loads and the logic) gave R31 to R35. Its
leakage and offset figures were estimates from reading; the status column gives what the
benches measured.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R31
     - The share bench read the 10 us droop with VA and VB set by ``.ic`` near VCTRL and no
       amplifier, from a start 0.1 V below the lock point. In pin standby the line stands with
       LAUNCH low, so amplifier A holds VA at VDD and amplifier B holds VB at 0 V, and each share
       gate holds a rail against VCTRL at zero gate drive.
     - medium
     - Measure the droop with the amplifiers in the circuit's own standby state at 105 C at every
       process, and let ``standby_relock`` use it. Hold both samplers near VCTRL in standby if
       that lowers the droop.
     - The standby deck (``benches/standby.sp``) in every 105 C run of the model bench, which
       prints ``droop_mv`` and feeds it to ``relock_err_ps`` (row ``standby_relock``).
     - open: measured, and the samplers keep the state they reach. The droop is
       3.88 / 0.27 / 10.95 mV in 10 us at tt / ss / ff, 105 C, and ``standby_relock`` 14.2 / 16.0 /
       10.7 ps (README, Results). The largest
       current on VCTRL is the starve gates' tunnelling (9.4 nA at ff, 105 C), which A's pmos share
       gate partly returns, so holding both samplers at VCTRL would raise the droop at ff to about
       27 mV (``doc/notes/46-standby-droop.md``). The 10 mV budget is missed at ff
       (``standby_droop`` in ``signoff/pending``); ``standby_relock`` is met. The share bench now
       starts from an operating point at its preset (``doc/notes/43-share-bench-start.md``).
   * - R32
     - HOP_EN resets to 0, so a HI or LO trip while locked only raised HOP_REQ, and LOCK stayed
       high while VCTRL drifted past the window, where the root heads for -1 at 200 MHz (past
       VREFL) or the static error passes 25 ps (past VREFH).
     - high
     - LOCK falls when a trip lasts TRIP_COUNT checks, granted or not. Without a grant the logic
       keeps the band and tracks in state 9 with HOP_REQ high while the trip lasts; a late grant
       hops as a granted hop does, and a trip that clears re-acquires LOCK on the same band.
     - Cocotb cases ``trip_past_vrefh_no_grant``, ``trip_past_vrefl_no_grant``,
       ``trip_past_vrefh_late_grant``, ``trip_past_vrefl_late_grant`` and
       ``trip_clears_early``, and a monitor check in every case that LOCK is low once a trip has
       lasted.
     - done: the five cases pass (logic bench, model; README, Results). The same cases found that
       the trip count, which saturates at 255, stopped a trip longer than 255 checks from counting
       as lasting (``doc/notes/73-trip-count-wrap.md``); it is mended.
   * - R33
     - The logic drove LINE_EN and its bench stopped the launch on it, but the top level had no
       such port: register standby, the out-of-range states and CTRL.EN = 0 left the line and the
       samplers running.
     - medium
     - LINE_EN is a port of moltap and of phase_gen, where SQ = STBY or not LINE_EN is re-timed
       on CLK by the flip-flop that re-times STBY, so LINE_EN low stops the launch and the shares
       as the pin does.
     - Line enable bench (``benches/line_en.sp``): rows ``line_en_stop``, ``line_en_restart`` and
       ``line_en_clean`` at every corner.
     - done: at tt, ss and ff the launch stops on the first reference edge after the one
       that re-times LINE_EN's fall, restarts on the second after the one that re-times its rise,
       and the eight TAP0 periods after the restart are whole (``line_en_stop`` 1, ``line_en_restart``
       2, ``line_en_clean`` 0; README, Results).
   * - R34
     - SP0, SP0B, SP8 and SP8B were estimated at 1 fF and the amplifier nets at 2 to 4 fF, but a
       straight row of eight stages puts node 8 about 100 um or more from node 0, so one sampler
       path would carry 10 fF or more that the other lacks: 10 to 15 ps of hold-to-data offset at
       ss, straight into the last-tap error.
     - high
     - Plan dl_line folded, so that node 0 and node 8 with their tap buffers and splits sit side by
       side next to the samplers and every node carries the same wiring, and take the wire
       estimates from that floorplan.
     - The floorplan table in the design note ("Floorplan"), ``spice/wires_*.spice`` with
       ``tests/test_tap_loads.py`` and ``tests/test_wire_runs.py``, row ``tap8_error``; on the
       extracted line once it is drawn.
     - done on the schematic: the floorplan and the wire estimates taken from it are in the design
       description ("Floorplan"), with the four sampler paths alike and every line node at 4.5 fF.
       The first runs with them slowed band 0 at ss by 8 %, so dl_stage's fixed capacitors give
       back the added wire (``doc/notes/47-floorplan-band0.md``); ``tap8_error`` is then 16.2 /
       15.8 / 14.1 ps (README, Results). The inner node's wire reaches M by its hierarchical name
       (``doc/notes/14-inner-node-wire.md``). The extracted line follows with the drawing
       (``layout`` in ``signoff/pending``).
   * - R35
     - The window bench on the earlier vwin (commit 25edd4a, schematic) set HI 9.1 / 10.8 / 8.9 mV
       below VREFH and LO 9.0 / 10.5 / 8.7 mV above VREFL, with no hysteresis; over 30 seeds at tt
       the worst trip was 25.6 mV off (sigma 7.4 mV on HI). Under a 6.6 mV A/B alternation at
       100 MHz HI switched 63 times instead of 5.
     - medium
     - A second stage matched to the mirror, so that the flag sets where the pair balances; about
       10 mV of hysteresis from a mirror leg switched in while the flag is set; a 4 x 1 um input
       pair; an rppd and cap_cmim filter of about 27 ns on the comparators' VCTRL input.
     - Rows ``window_trip`` (window bench, 30 seeds at tt, at most 20 mV) and
       ``window_alternation`` (window filter bench, at every corner).
     - done: over 30 seeds at tt the worst trip is 7.46 mV from its nominal reference
       (``window_trip``, at most 20), the hysteresis is about 10 mV (10.7 and 10.3 mV at tt,
       ``doc/notes/45-window-comparators.md``), and the A/B alternation moves HI's level by at
       most 0.003 mV (``window_alternation``; README, Results).
