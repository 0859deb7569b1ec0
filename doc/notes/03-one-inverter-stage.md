# One inverter a stage alternates VCTRL-set and VBP-set spacings

**Case:** the second review of the plan (case 1). With one starved inverter a stage, a tap spacing
is either a falling delay (set by VCTRL) or a rising delay (set by the fixed VBP), so spacings
alternate as soon as VCTRL leaves the point where both are equal.

**Fix:** each dl_stage is two starved inverters, so every spacing holds one falling and one
rising delay, on either phase. The inner node M carries two dummy inverters equal to the two
tap-buffer inputs on the outer node, so both halves see the same load; without them phase A
and phase B line delays differed by 20 ps (loop deck, schematic prototype, tt, 400 MHz).
