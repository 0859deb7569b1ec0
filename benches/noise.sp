* moltap stage noise: output noise of one line stage's first inverter at its switching point
* benches/moltap_bench.py sets the .param line and writes band_bits.inc and band_ports.inc next to the deck.
* The probe is XPA's inner node M: the net xpa_m of the extracted line (v(xdl.xpa_m), as below), or
* v(xdl.xpa.m) on the schematic, where the command puts that name in its place.
.param bcode=0 vc=0.65
.csparam vsup={vdd}
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
VVC VC 0 {vc}
.include band_bits.inc
* preset select at VSTAR
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
XB ENS PRESEL0 PRESEL1 B2 B3 B4 B5 VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
RIA IAMP 0 1meg

* the line's pre-stage XPA under test, its input at the DC source, loaded by the line's own next stage
* and the tap buffers on its node; the line's outputs are left open
VIN IN 0 dc 0.6 ac 1
XDL IN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 I0 I4 I7 I8 I9 S0 S0B S8 S8B VC VBP
.include band_ports.inc
+ VDD 0 dl_line

* Find the input that puts the inner node at VDD/2, then integrate its noise from 1 MHz to 20 GHz.
.control
let half = vsup/2
dc vin 0 $&vsup 0.002
meas dc vsw WHEN v(xdl.xpa_m)=$&half FALL=1
echo "vsw $&vsw"
alter vin dc=$&vsw
noise v(xdl.xpa_m) vin dec 10 1e6 2e10
setplot noise2
echo "onoise $&onoise_total"
.endc
.end
