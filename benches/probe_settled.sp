* moltap range-check probe: band 0 preset to VREFH and settled, the lock flops read at eight TAP0 edges
.param bcode=0 psel0=3 psel1=3 tstep=1n tread=12n nread=8
.include $ROOT/benches/probe.inc
.end
