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
