# One pre-stage left the first tap spacing 4.6 % short

**Seen:** line bench, tt, nominal: TAP0 to TAP1 was 298 ps where the other spacings were 311-315 ps
(spacing_err_pct 4.6).

**Cause:** node 0 was driven by a stage whose input was the launch driver's sharp edge, so its edge
had another shape than the nodes driven by stages driven by stages.

**Fix:** two pre-stages in dl_line; the node between them carries a regular node's loads (two tap
buffers and its wire). The sampler bench in the model command has the same two pre-stages.
