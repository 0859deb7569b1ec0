# The share gates' charge shifts the lock point by about 0.1 V of held level

**Seen:** the first transistor loop at tt locked with VCTRL at 0.571 V and a mean error of -29 ps,
where the sampler bench's held level at zero error (V*) was 0.60 V.

**Cause:** each share moves VCTRL by B(Vs - VCTRL) plus the charge that the share gates' channels
and overlaps leave on VCTRL. In equilibrium that charge acts as an offset of dQ/CR on the held level,
about 1/B times its own VCTRL step: 0.6-1.8 mV a share becomes 60-120 mV.

**Fix (first cut):** half-size dummies on VCTRL switched against each share gate (cs_filter), and
the model command measures the charge (two shares, 0.1 V above and below VCTRL) and adds it to V*
(`share_offset_mv`, `vstar_offset_mv`). The window ladder is centred on that V* at tt. Still open:
the offset is 124 mV of held level at tt after CCTRL was made smaller, so it depends on the corner
and on B; a charge-balanced share gate (or sharing through CR's bottom plate) is the next step.
