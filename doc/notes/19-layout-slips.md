# Slips found while drawing the line

Each was found by `signoff run` (LVS) or by Magic's DRC on a cell, and mended in the script.

| seen | cause | fix |
|---|---|---|
| dl_stage: the dummies' output stages 2.4/1.2 um in the layout against 3.2/1.6 um in the schematic | the dummies were drawn as tap_buf copies, but the phase balance gave them a larger output stage | a cell of their own, dl_dummy, from the same buffer procedure |
| dl_stage: a bank switch reached the rest of VSS only through the substrate | the upper VSS rail (tap band and switch row) had no metal to the row edge's rail | a Metal4 strap at each half-cell's edge |
| dl_line: node 3 and X5's input on VSS | the turn was drawn in the frame of column 4 (X3) instead of 5 (X4), and its Metal4 crossed the VSS straps | the turn in X4's frame |
| dl_line: band 0 read 2.588 ns at ss on a rebuild after the tracks had moved | Magic loaded the cells left in build/layout by the earlier build and drew the new ones over them, so the old tracks stayed | the script empties build/layout first |
| the row edge: Activ and Metal2 to Metal4 spacing | the substrate ties and the VSS strap's vias of both rows met at the shared edge | ties at 0.26 um and vias at 0.31 um from the edge |
