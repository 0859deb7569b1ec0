* moltap bias window: VREFL, VSTAR, VQH and VREFH of the bias block at the corner
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
* the amplifiers' code divider in bias at code 0: this deck does not use IAMP
RBC ZS BC 1k
XB ENS PRESEL0 PRESEL1 BC BC BC BC VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
.control
op
echo "vrefl $&v(vl)"
echo "vstar $&v(vs)"
echo "vqh $&v(xb.vqh)"
echo "vrefh $&v(vh)"
.endc
.end
