* moltap stage noise: output noise of one line stage's first inverter at its switching point
* benches/moltap_bench.py sets the .param line and writes band_bits.inc and band_ports.inc next to the deck.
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

* stage under test, loaded by the next stage
VIN IN 0 dc 0.6 ac 1
XST IN OUT VC VBP
.include band_ports.inc
+ VDD 0 dl_stage
XN OUT ON VC VBP
.include band_ports.inc
+ VDD 0 dl_stage
* wire loads of the floorplan on both nodes of the stage under test and its bank plates
.include $ROOT/benches/noise_wires.inc

* Find the input that puts the inner node at VDD/2, then integrate its noise from 1 MHz to 20 GHz.
.control
let half = vsup/2
dc vin 0 $&vsup 0.002
meas dc vsw WHEN v(xst.m)=$&half FALL=1
echo "vsw $&vsw"
alter vin dc=$&vsw
noise v(xst.m) vin dec 10 1e6 2e10
setplot noise2
echo "onoise $&onoise_total"
.endc
.end
