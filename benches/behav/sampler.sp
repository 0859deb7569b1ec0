* moltap sampler bench for the behavioural-first bring-up: data amplifier A (IN = SP8, TRK =
* TRK_A, its load CRA in cs_filter) and the replica amplifier (IN = SP0B, TRK = VDD, its load RA
* in phase_gen), as at the top level; SP0B rises dly after SP8, each driven by a kit inverter
* (sg13g2_inv_2) from a 60 ps edge. phase_gen turns the replica's ramp into TRK_A; SHARE_EN is
* low, so VA keeps the level it held. IAMP comes from the bias block. Wire loads as in
* wires_moltap.spice. tt, 27 C.
* For each dly it prints the edge times (SP8, SP0B rising at 0.6 V; RA at 0.9 and 0.6 V; TRK_A
* falling at 0.6 V; VA at 0.9 and 0.7 V) and the level VA holds. At dly = 0 that level is V*,
* the held level at zero last-tap error when the splits are balanced; its change with dly is the
* held slope. Used to fit the pd_amp and phase_gen views to their transistor blocks.
* Run in a folder built by `swap.sh -n` (it holds leaves.sp and hdr_tt.sp): copy this deck there
* and run `ngspice -b sampler.sp`; the -b list of swap.sh picks which blocks are views.
.include hdr_tt.sp
.include leaves.sp
.param dly=0
.option rshunt=1e12
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBIAS EN VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
VDS DS 0 PULSE({vdd} 0 1n 60p 60p 2.2n 100n)
XDI SP8 DS VDD 0 sg13g2_inv_2
VHS HS 0 PULSE({vdd} 0 {1n+dly} 60p 60p 2.2n 100n)
XHI SP0B HS VDD 0 sg13g2_inv_2
XAMPA SP8 TRK_A 0 IAMP VA VDD 0 pd_amp
XAMPRA SP0B VDD 0 IAMP RA VDD 0 pd_amp
XAMPB SP8B TRK_B 0 IAMP VB VDD 0 pd_amp
XAMPRB SP0 VDD 0 IAMP RB VDD 0 pd_amp
VSP8B SP8B 0 0
VSP0 SP0 0 0
XCS VA VB SHR_A SHR_B 0 PREV VCTRL VDD 0 cs_filter
VQ Q 0 0
VQB QB 0 {vdd}
VCK CLK 0 0
XPG CLK Q QB 0 0 RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B VDD 0 phase_gen
CWVA VA 0 2f
CWRA RA 0 2f
CWTA TRK_A 0 4f
CWRB RB 0 2f
CWVB VB 0 2f
CWTB TRK_B 0 4f
.control
set numdgt=8
foreach d -50p 0 50p
alterparam dly=$d
reset
tran 2p 3.5n
meas tran tsp8 WHEN v(sp8)=0.6 RISE=1
meas tran tsp0b WHEN v(sp0b)=0.6 RISE=1
meas tran tra9 WHEN v(ra)=0.9 FALL=1
meas tran tra6 WHEN v(ra)=0.6 FALL=1
meas tran ttrk WHEN v(trk_a)=0.6 FALL=1
meas tran tva9 WHEN v(va)=0.9 FALL=1
meas tran tva7 WHEN v(va)=0.7 FALL=1
meas tran held FIND v(va) AT=3.0n
echo "RES dly $d sp8 $&tsp8 sp0b $&tsp0b ra09 $&tra9 ra06 $&tra6 trk $&ttrk va09 $&tva9 va07 $&tva7 held $&held"
end
.endc
.end
