* dl_line: two pre-stages, eight stages, dummy ninth, two tap buffers on every node, the two tap splits
.subckt dl_line IN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 ITAP0 ITAP4 ITAP7 ITAP8 ITAP9 SP0 SP0B SP8 SP8B VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS
* two pre-stages: node 0 must be driven by a stage whose own input is a stage's output, so that its edge
* has the shape of every other node's (with one pre-stage, driven by the sharp launch edge, the first tap
* spacing was 4.6 % short: line bench, tt, schematic). NP carries the loads of a regular node.
XPA IN NP VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage
XTPA NP TPA VDD VSS tap_buf
XIPA NP IPA VDD VSS tap_buf
X0 NP N0 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage
X1 N0 N1 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X2 N1 N2 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X3 N2 N3 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X4 N3 N4 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X5 N4 N5 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X6 N5 N6 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X7 N6 N7 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X8 N7 N8 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage 
X9 N8 N9 VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage
* X9 is the dummy ninth stage: node 8 sees the same load as every other node
XT0 N0 TAP0 VDD VSS tap_buf
XI0 N0 ITAP0 VDD VSS tap_buf
XT1 N1 TAP1 VDD VSS tap_buf
XI1 N1 ITAP1 VDD VSS tap_buf
XT2 N2 TAP2 VDD VSS tap_buf
XI2 N2 ITAP2 VDD VSS tap_buf
XT3 N3 TAP3 VDD VSS tap_buf
XI3 N3 ITAP3 VDD VSS tap_buf
XT4 N4 TAP4 VDD VSS tap_buf
XI4 N4 ITAP4 VDD VSS tap_buf
XT5 N5 TAP5 VDD VSS tap_buf
XI5 N5 ITAP5 VDD VSS tap_buf
XT6 N6 TAP6 VDD VSS tap_buf
XI6 N6 ITAP6 VDD VSS tap_buf
XT7 N7 TAP7 VDD VSS tap_buf
XI7 N7 ITAP7 VDD VSS tap_buf
XT8 N8 TAP8 VDD VSS tap_buf
XI8 N8 ITAP8 VDD VSS tap_buf
XT9 N9 TAP9 VDD VSS tap_buf
XI9 N9 ITAP9 VDD VSS tap_buf
XS0 ITAP0 SP0 SP0B VDD VSS tap_split
XS8 ITAP8 SP8 SP8B VDD VSS tap_split
.ends dl_line
