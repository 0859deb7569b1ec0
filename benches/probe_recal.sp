* moltap recalibration probe: band 0 with PRESEL stepped from VREFL to VREFH, the lock flops read when the logic decides
* The logic loads a probe's PRESEL on a CLK_LOGIC edge and decides on the flops that its synchroniser takes
* 14 CLK_LOGIC cycles (56 Tp) later; the two readings bracket that edge.
.param bcode=0 psel0=0 psel1=3 tstep=5n tread={tstep + 54*1e-6/fref_mhz} nread=2
.include $ROOT/benches/probe.inc
.end
