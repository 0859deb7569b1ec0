* moltap bias window: VREFL, VSTAR and VREFH of the bias block at the corner
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
XB ENS VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
.control
op
echo "vrefl $&v(vl)"
echo "vstar $&v(vs)"
echo "vrefh $&v(vh)"
.endc
.end
