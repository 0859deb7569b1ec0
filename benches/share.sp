* moltap share: one share onto VCTRL from CRA held off VCTRL
* benches/moltap_bench.py sets the .param line and writes band_bits.inc and band_ports.inc next to the deck.
* The run starts from an operating point with VCTRL held at v0 and CRA at vheld by .ic (no uic), so every
* node on VCTRL, the line's starve gates among them, starts charged at v0.
.param bcode=0 v0=0.65 vheld=0.75
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
VZ ZS 0 0
RPR ZS PRE 1k
RSB ZS SHR_B 1k

* one SHR_A pulse from 2 ns to 4 ns through kit inverters
VSA SAS 0 PWL(0 0 2n 0 2.06n {vdd} 4n {vdd} 4.06n 0)
RSA SAS SA1 50
XSA1 SA2 SA1 VDD 0 sg13g2_inv_1
XSA2 SHR_A SA2 VDD 0 sg13g2_inv_2
RIN ZS LIN 1k
.include band_bits.inc

* filter, with the line's starve gates and the window comparators on VCTRL
* preset select at VSTAR
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
XB ENS PRESEL0 PRESEL1 B2 B3 B4 B5 VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
XCS VA VB SHR_A SHR_B PRE PREV VCTRL VDD 0 cs_filter
XDL LIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 I0 I4 I7 I8 I9 S0 S0B S8 S8B VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_line
XW VCTRL VREFH VREFL HI LO VDD 0 vwin
* the window comparators' input filter starts charged to v0 as well, else its capacitor would draw
* VCTRL down through its resistor during the run
.ic v(vctrl)={v0} v(xcs.xcc.1)={v0} v(va)={vheld} v(xcs.xcra.1)={vheld} v(vb)={v0} v(xcs.xcrb.1)={v0}
+ v(xw.vf)={v0} v(xw.xcf.1)={v0}

* 1 Tohm from every node to ground, as in the standby deck: the operating point that holds the .ic failed
* every stepping method at band 35 on the extracted line (tt, 200 MHz) and fell back to a transient start
* that drops the .ic. 1 Gohm, as in the loop deck, moved VCTRL by 49 uV in the 4 ns to the read (both
* steps alike, 3.3 mV on share_offset_mv at tt); 1 Tohm moves both steps by under 0.1 uV
.option rshunt=1e12
.control
set numdgt=12
tran 10p 6n 0 20p
meas tran vbefore FIND v(vctrl) AT=1.5n
meas tran vafter FIND v(vctrl) AT=5.5n
echo "vbefore $&vbefore"
echo "vafter $&vafter"
.endc
.end
