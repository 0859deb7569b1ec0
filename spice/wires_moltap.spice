* estimated wire loads of the top level, one capacitor a net (about 0.1 fF/um of metal)
CW_CLK CLK VSS 8f
CW_Q Q VSS 4f
CW_QB QB VSS 4f
CW_LAUNCH LAUNCH VSS 3f
CW_RA RA VSS 2f
CW_RB RB VSS 2f
CW_VA VA VSS 2f
CW_VB VB VSS 2f
CW_TRK_A TRK_A VSS 4f
CW_TRK_B TRK_B VSS 4f
CW_SHR_A SHR_A VSS 4f
CW_SHR_B SHR_B VSS 4f
CW_PH_A PH_A VSS 6f
CW_PH_B PH_B VSS 6f
CW_IAMP IAMP VSS 10f
CW_VBP VBP VSS 10f
CW_VCTRL VCTRL VSS 20f
CW_PREV PREV VSS 5f
* every tap runs 6 fF: TAP0 to lockdet, TAP1..TAP8 to the pins, TAP9 to its dummies
CW_TAP0 TAP0 VSS 6f
CW_TAP1 TAP1 VSS 6f
CW_TAP2 TAP2 VSS 6f
CW_TAP3 TAP3 VSS 6f
CW_TAP4 TAP4 VSS 6f
CW_TAP5 TAP5 VSS 6f
CW_TAP6 TAP6 VSS 6f
CW_TAP7 TAP7 VSS 6f
CW_TAP8 TAP8 VSS 6f
CW_TAP9 TAP9 VSS 6f
* XFD0 sits beside lockdet's XF8, so ITAP0 runs the same wire as ITAP8
CW_ITAP0 ITAP0 VSS 6f
CW_ITAP4 ITAP4 VSS 6f
CW_ITAP7 ITAP7 VSS 6f
CW_ITAP8 ITAP8 VSS 6f
CW_ITAP9 ITAP9 VSS 6f
