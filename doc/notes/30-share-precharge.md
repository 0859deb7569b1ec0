# A fast line precharged the sampling capacitor during its own share

**Seen:** wrong-sign bench (`signoff sim signoff/moltap.toml wrong_sign --corner ff --samples 0`,
schematic) with the amplifiers' phase input tied to VSS, which is the pull-up of the first loop:
band 0, VCTRL preset to VREFH (0.761 V), line error -1.30 to -1.44 ns. Every one of the twelve
shares moved VCTRL up (+45 mV at the first, +12 mV at the twelfth), from 0.762 V to 1.110 V:
`wrong_sign_updates = 12`. The line got faster at each update.

**Cause:** CR is the amplifier's own load. Share A lasts until QB rises, one period after the hold.
With a line shorter than the period, node 8 returns low while share A is still on, the NOR's
pull-up turns on and charges CRA and CCTRL towards VDD through the share gates. The held level
says "too fast", but the charge that reaches VCTRL says "too slow".

**Fix:** the pull-up has a third series pmos on the new port PH (pd_amp ports
`IN TRK PH EN_N IAMP OUT VDD VSS`). PH is high while the amplifier's own phase may share, so the
amplifier precharges only in the other half of the divided clock. The replicas RA and RB get the
same gate, so the hold path still copies the data path. After the fix the same run gives
`wrong_sign_updates = 0` at tt and ff (see the notes that follow for the phase signal itself).
