* moltap wire loads

* clock and dividers: Metal3, 37 um and 28 um each
CW_CLK CLK VSS 6.8f
CW_Q Q VSS 5.1f
CW_QB QB VSS 5.1f

* launch: 6 um Metal2
CW_LAUNCH LAUNCH VSS 1.0f

* replica and data outputs: 5 um and 6 um Metal2
CW_RA RA VSS 0.8f
CW_RB RB VSS 0.8f
CW_VA VA VSS 1.0f
CW_VB VB VSS 1.0f

* phase_gen to the amplifiers and the filter: Metal3, 20, 31 and 33 um
CW_TRK_A TRK_A VSS 3.7f
CW_TRK_B TRK_B VSS 3.7f
CW_SHR_A SHR_A VSS 5.7f
CW_SHR_B SHR_B VSS 5.7f
CW_PH_A PH_A VSS 6.0f
CW_PH_B PH_B VSS 6.0f

* bias and control: IAMP 67 um, VCTRL 43 um, PREV 8 um, VREFH and VREFL 7 um, AEN_N 36 um Metal3; VBP 82 um Metal4
CW_IAMP IAMP VSS 12.3f
CW_VBP VBP VSS 13.6f
CW_VCTRL VCTRL VSS 7.9f
CW_PREV PREV VSS 1.5f
CW_VREFH VREFH VSS 1.3f
CW_VREFL VREFL VSS 1.3f
CW_AEN_N AEN_N VSS 6.6f

* band bits: 12 um Metal3 from the pins to the line
CW_B0 B0 VSS 2.2f
CW_B1 B1 VSS 2.2f
CW_B2 B2 VSS 2.2f
CW_B3 B3 VSS 2.2f
CW_B4 B4 VSS 2.2f
CW_B5 B5 VSS 2.2f

* taps: 36 um Metal4 each to four clock pins
CW_TAP0 TAP0 VSS 6.0f
CW_TAP1 TAP1 VSS 6.0f
CW_TAP2 TAP2 VSS 6.0f
CW_TAP3 TAP3 VSS 6.0f
CW_TAP4 TAP4 VSS 6.0f
CW_TAP5 TAP5 VSS 6.0f
CW_TAP6 TAP6 VSS 6.0f
CW_TAP7 TAP7 VSS 6.0f
CW_TAP8 TAP8 VSS 6.0f
CW_TAP9 TAP9 VSS 6.0f

* split taps: 55 um Metal4 each, ITAP0 with 3 um of it as a dummy run
CW_ITAP0 ITAP0 VSS 9.1f
CW_ITAP8 ITAP8 VSS 9.1f

* lockdet's other D pins: Metal4, 110, 57 and 23 um
CW_ITAP4 ITAP4 VSS 18.3f
CW_ITAP7 ITAP7 VSS 9.5f
CW_ITAP9 ITAP9 VSS 3.8f
