# moltap design notes (first cut)

Figures here are from the schematic prototypes at tt, 400 MHz, unless a run is named; the
project's benches give the figures that count (README, Results).

## Where the blocks differ from the plan, and why

- **dl_stage is two starved inverters** (second review, case 1): every tap spacing holds one
  VCTRL-set falling delay and one VBP-set rising delay, on either phase. Starve devices are
  nmos 5 x 0.5 um and pmos 16 x 0.5 um, not the plan's 60 um2 and 20 um2: a large starve device's
  channel shares its charge with the output and takes the delay away from VCTRL
  (`doc/notes/01-starve-charge-sharing.md`). The 4-bit bank switches each capacitor's bottom
  plate to VSS (`doc/notes/02-bank-top-plate-switch.md`). Two dummy inverters on the inner node
  copy the two tap-buffer inputs on the outer node, and a half-size third one balances the outer
  node's estimated wire load, so rising and falling line delays agree within 2 ps at tt.
- **dl_line** has two pre-stages before node 0, so node 0's edge has the shape of every other node's
  (`doc/notes/09-pre-stage.md`),
  and two tap buffers on every node: TAPn goes to the controller (each loaded by four flip-flop
  clock inputs), ITAPn stays inside (lockdet, the two splits). Its ports are IN, TAP0..TAP9,
  ITAP0, ITAP4, ITAP7, ITAP8, ITAP9, SP0, SP0B, SP8, SP8B, VCTRL, VBP, B0..B3, VDD, VSS.
- **The hold edge starts at node 0** (R3): ITAP0 goes through a tap_split and two pd_amp
  instances identical to the data path's (replicas RA, RB at the top level); phase_gen turns
  their ramps into TRK_A and TRK_B with a high-threshold inverter and a driver. phase_gen's
  ports therefore gain RA and RB: CLK Q QB STBY SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B.
- **CR is the amplifier's own load** (R6): pd_amp has a hold switch in its pull-down, driven by
  TRK; the ramp stops at the hold and the level stays on CRA/CRB. pd_amp's ports are IN TRK
  EN_N IAMP OUT; cs_filter's are VA VB SHR_A SHR_B PRE PREV VCTRL
  (`doc/notes/04-track-switch.md`).
- **Share pulses:** SHR_A = nor(TRK_A, QB, ENN): it opens after A's hold and closes when the
  divider toggles, which is before the next launch reaches node 0, so track and share never
  overlap; only the opening edges carry the non-overlap delay.
- **B by MIM ratio:** CR = 5 x 5 um cap_cmim (38 fF), CCTRL = 36.5 x 36.5 um (2.0 pF); the starve
  gates add about 0.45 pF. The share bench measures B (0.0147 at tt) with the line on VCTRL, and the
  charge the share gates leave per share, which acts as an offset of the held level
  (`doc/notes/08-share-injection.md`); half-size dummies on VCTRL take part of it back.
- **bias** is an rppd ladder for VREFH, VSTAR (= PREV) and VREFL (0.725 / 0.661 / 0.597 V at tt),
  an rppd-fed pmos diode for VBP and an rppd-fed nmos diode for IAMP (with a 150 fF cap_cmim).
  V* is not yet taken from a replica of the amplifier: the model prints `vstar_offset_mv`, the
  gap between the loop's V* (sampler plus share charge) and the ladder's VSTAR.
- **The hold path** (phase_gen): the replica amplifiers carry a 1.4 x 1.4 um cap_cmim, a twelfth of
  CR, so they ramp about three times as fast as the data amplifiers from the same IAMP; a
  high-threshold inverter (8 um pmos, 0.3/0.26 um nmos) and a 2/4 um driver turn the ramp into
  TRK. The hold lands about 83 ps into the data ramp at tt, which puts the held level at zero
  error near 0.60 V (model command, `hold_offset_ps`).

## Open design points (first cut)

- Corners: the bands do not yet cover 2.5-5.0 ns at ss and ff (line bench); the window is a
  fixed ladder, not centred on the sampler's V* at each corner.
- div2's reset relies on one device overpowering another while the clock runs (found by reading
  and a scratch run when the schematics were drawn): Q stays low, the inner node QN does not.
- The share gates' pmos halves switch one inverter after their nmos halves and have no dummies.
