* estimated wire loads of dl_line, one capacitor a net (about 0.1 fF/um of metal)
CW_NP NP VSS 2f
CW_N0 N0 VSS 2f
CW_N1 N1 VSS 2f
CW_N2 N2 VSS 2f
CW_N3 N3 VSS 2f
CW_N4 N4 VSS 2f
CW_N5 N5 VSS 2f
CW_N6 N6 VSS 2f
CW_N7 N7 VSS 2f
CW_N8 N8 VSS 2f
CW_N9 N9 VSS 2f
CW_VCTRL VCTRL VSS 30f
CW_VBP VBP VSS 30f
CW_B0 B0 VSS 30f
CW_B1 B1 VSS 30f
CW_B2 B2 VSS 30f
CW_B3 B3 VSS 30f
CW_B4 B4 VSS 30f
CW_B5 B5 VSS 30f
CW_SP0 SP0 VSS 1f
CW_SP0B SP0B VSS 1f
CW_SP8 SP8 VSS 1f
CW_SP8B SP8B VSS 1f
