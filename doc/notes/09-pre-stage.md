# Pre-stages before node 0

## Seen

With one pre-stage, the first tap spacing (TAP0 to TAP1) was 298 ps where the other spacings were
311-315 ps (line bench, tt, nominal, schematic, `spacing_err_pct` 4.6).

## Cause

The first guess was the edge's shape: node 0 was driven by a stage whose input was the launch
driver's sharp edge, so its edge differed from those of the nodes further down the line. A
second pre-stage did not change the spacing, so that guess was wrong. The first spacing is short
because TAP0 carries more load than the other taps (see "TAP0 load").

## Fix

dl_line keeps two pre-stages, and the node between them carries a regular node's loads (two tap
buffers and its wire), so node 0's edge has the shape of every other node's edge. The sampler
bench in the model command has the same two pre-stages. The first spacing is still short: the
clean-clone run of commit 4ad0f11 (`make test`, line bench, schematic) gives a nominal
`spacing_err_pct` of 4.8 at tt. The fix for the spacing is the one described in "TAP0 load".
