# Bit 0's MIM and its top-plate via

## Seen

With every MIM from the kit's generator (`sg13g2::cap_cmim`, w and l 1.15 um for bit 0, with
wmin and lmin lowered to the kit's 1.14 um), dl_stage failed the KLayout deck's MIM.h ("TopVia1
must be over MIM") at bit 0 of both half-cells, and LVS found bit 0's top plate on a net of its
own.

## Cause

The generator draws the top-plate contact 0.2 um inside the MIM, and Magic cuts a TopVia1 only
where the contact is at least 1.14 um wide (0.36 um border, 0.42 um cut). A 1.15 um MIM keeps a
0.75 um contact and gets no via, so its top plate floats. The generator's own least size is 2 um
for this reason; the kit's rules allow 1.14 um.

## Fix

Bit 0 is drawn by paint in dl_stage: its Metal5 plate, a contact over the whole 1.15 um MIM,
which leaves the one TopVia1 0.365 um of border, and a TopMetal1 pad of 1.64 um. The other five
bits keep the generator. Magic's own DRC still flags the contact's width at bit 0, which the
kit's deck, the sign-off, does not.
