* dl_line wire loads

* line nodes: 15 um Metal2, and 10 um of TopMetal1 strap between the node's MIMs
CW_NP NP VSS 4.5f
CW_N0 N0 VSS 4.5f
CW_N1 N1 VSS 4.5f
CW_N2 N2 VSS 4.5f
CW_N3 N3 VSS 4.5f
CW_N4 N4 VSS 4.5f
CW_N5 N5 VSS 4.5f
CW_N6 N6 VSS 4.5f
CW_N7 N7 VSS 4.5f
CW_N8 N8 VSS 4.5f
CW_N9 N9 VSS 4.5f

* inner nodes: the same run as the outer nodes
* Load each stage's inner node M by its hierarchical name with the 2.5 fF that dl_stage's third dummy
* inverter does not stand for (it balances 2 fF). A misspelt name leaves a floating capacitor, not an error.
CW_XPA_M XPA.M VSS 2.5f
CW_X0_M X0.M VSS 2.5f
CW_X1_M X1.M VSS 2.5f
CW_X2_M X2.M VSS 2.5f
CW_X3_M X3.M VSS 2.5f
CW_X4_M X4.M VSS 2.5f
CW_X5_M X5.M VSS 2.5f
CW_X6_M X6.M VSS 2.5f
CW_X7_M X7.M VSS 2.5f
CW_X8_M X8.M VSS 2.5f
CW_X9_M X9.M VSS 2.5f

* buses: 245 um Metal3 along both rows and 44 um Metal2 to the gates
CW_VCTRL VCTRL VSS 52f
CW_VBP VBP VSS 52f
CW_B0 B0 VSS 52f
CW_B1 B1 VSS 52f
CW_B2 B2 VSS 52f
CW_B3 B3 VSS 52f
CW_B4 B4 VSS 52f
CW_B5 B5 VSS 52f

* split outputs: 12 um Metal2 each
CW_SP0 SP0 VSS 2.0f
CW_SP0B SP0B VSS 2.0f
CW_SP8 SP8 VSS 2.0f
CW_SP8B SP8B VSS 2.0f
