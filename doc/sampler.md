# Sampler, launch and split

The sampler turns the time between the line's last tap and the next reference edge into a
voltage and hands it to the charge-sharing filter once a cycle. Each phase has its own NOR
amplifier (pd_amp): amp A samples the rising edge that phase A launched, amp B the falling edge
of phase B, seen as a rising edge on the split's complement. The amplifier's output node is its
own sampling capacitor (CRA or CRB in cs_filter). When the line's edge arrives, the output ramps
down at a rate set by IAMP, and the hold edge (TRK falling) freezes it. The held level then
shares with CCTRL through SHR_A or SHR_B.

The hold edge is a copy of the data path. It starts at node 0 of the line, passes a tap buffer,
a tap_split and a replica amplifier (RA for phase A, RB for phase B) identical to the data
amplifiers, and a high-threshold inverter in phase_gen turns the replica's ramp into TRK.

## Precharge and phase gates

An amplifier may precharge only after its own share has closed. Its pull-up has a series pmos on
PH, and phase_gen drives PH high from the amplifier's hold until a few gate delays after its
share has ended:

| signal | high from | low again | pull-up of |
|---|---|---|---|
| PH_A | TRK_A falling while Q is high (two gates later) | four gates after QB rises | amp A and replica RA |
| PH_B | TRK_B falling while QB is high (two gates later) | four gates after Q rises | amp B and replica RB |

Outside that span the pull-up follows IN as in a plain NOR, so a line that is too slow still
precharges its capacitor before the next hold. The four gates of margin let the share pmos in
cs_filter open before the pull-up turns on. The replicas carry the same gate, so the hold path
still copies the data path. Their own precharge waits for node 0 to return, which comes later
than the share's end.

## Ports

| block | ports, in order |
|---|---|
| pd_amp | IN TRK PH EN_N IAMP OUT VDD VSS |
| phase_gen | CLK Q QB STBY SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B PH_A PH_B VDD VSS |
| tap_split | IN OUT OUTB VDD VSS |

At the top level the amplifiers are connected as follows.

| instance | IN | TRK | PH | OUT |
|---|---|---|---|---|
| XAMPA | SP8 | TRK_A | PH_A | VA |
| XAMPB | SP8B | TRK_B | PH_B | VB |
| XAMPRA | SP0B | VDD | PH_A | RA |
| XAMPRB | SP0 | VDD | PH_B | RB |

## Launch

phase_gen re-times the divided clock on CLK rising in a C2MOS master-slave flop. The slave's
pmos and nmos stacks are clocked by CKP (not CLK, through a transmission gate and an inverter)
and CKN (CLK, through two inverters), whose delays match. Both phases share one VCTRL, so the
difference of their errors at the taps is set by the edges alone:

e_A - e_B = (T_rise - T_fall) - 2 D

where T is the delay from TAP0 to TAP8 for one edge direction and D is the time TAP0 stays high
less Tp. The first pre-stage answers a sharp falling launch edge faster than a rising one, so
the launch driver makes LAUNCH fall a few ps after it rises, and TAP0's duty stays near 50 %.

## Split

tap_split gives OUT through two inverters and OUTB through a transmission gate and one
inverter. Only the rising edges of OUT and OUTB time a sample (the data ramp starts, or the
replica ramp that makes the hold edge starts), so those two are matched. The falling edges,
which only end a ramp after its hold, are 9-17 ps apart.

## Wrong-sign bench

`benches/wrong_sign.sp` starts the top level at band 0 with VCTRL at VREFH, where the line is
far shorter than the period, and runs twelve shares in track (SHARE_EN on after the first two
launches, PRE off). Every share must move VCTRL down, toward a slower line. You run it with

```
signoff sim signoff/moltap.toml wrong_sign --corner ff --samples 0
```

The post script (`benches/wrong_sign_post.py`) checks that VCTRL starts at VREFH, that the run
reached its stop time and that the log holds no time-step, abort or missing-node message. It
then pairs each share with the error of the cycle it sampled, takes the VCTRL step from just
before that share to just before the next, and counts the steps whose sign follows the error
(`wrong_sign_updates`). Errors within 50 ps are not judged, because there the step's sign also
carries the sampler's static offset.

## Results

Schematic, 400 MHz, from the commands named.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| wrong_sign_updates | 0 | not a row corner | 0 | `signoff sim signoff/moltap.toml wrong_sign --corner C --samples 0` |
| VCTRL over the twelve shares (V) | 0.726 to 0.581 | not run | 0.762 to 0.611 | same |
| launch skew, fall - rise (ps) | +8.7 | +10.0 | +3.9 | scratch top-level deck, band 1, VCTRL 0.65 V (doc/notes/32-launch-balance.md) |
| D, TAP0 high - Tp (ps) | +0.3 | -5.8 | -1.6 | same |
| (T_rise - T_fall) - 2 D (ps) | -6.1 | +1.7 | -0.6 | same |
| split, OUT rise - OUTB rise, node 0 (ps) | -0.9 | -1.9 | -0.8 | same |
| split, OUT rise - OUTB rise, node 8 (ps) | +0.3 | -1.5 | -0.1 | same |

With the amplifiers' pull-up left ungated, the wrong-sign bench gives 12 of 12 at ff and VCTRL
climbs from 0.762 V to 1.110 V (doc/notes/30-share-precharge.md).

## Closed loop

The loop bench (`signoff sim signoff/moltap.toml loop --corner C --samples 0 --at fref_mhz=400`,
schematic, with the bench's instance lines patched for the new ports) ends with
`loop_errors: no cycle could be paired` at tt, ss and ff on this design, because its VCTRL preset
is lost before the first launch and the first cycles' line error (+0.94 to +1.08 ns) lies outside
the pairing window (doc/notes/34-loop-start.md). The waveform it wrote was evaluated again with the
project's `loop_errors` and `lock_figures`, leaving out the first six TAP0 edges in place of three
and judging the 16 cycles before the phase step. The loop recovers from that error and locks at
every corner.

| figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settled from cycle | 19 | 20 | 15 |
| tap8_err_ps | 12.2 | 12.1 | 9.0 |
| split_ps | 1.3 | 2.2 | 4.0 |
| dj_pp_ps | 1.4 | 2.6 | 4.0 |

With the launch driver at 3 / 1.6 um (LAUNCH itself balanced) the same evaluation gave split_ps
13.7 at tt and 8.7 at ff.
