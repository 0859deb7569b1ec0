# Band switch on the bottom plate

## Seen

With the bank switch between the stage node and the capacitor, band 15 slowed the stage's
rising edge three times more than its falling edge (deck `sweep.sh`, schematic prototype, tt,
not kept).

## Cause

An nmos switch with its gate at VDD passes at most VDD - Vt. The capacitor charges through it
only until the switch turns off, and the last part of the swing sees a weaker path.

## Fix

The capacitor's bottom plate is switched to VSS (node, cap_cmim, nmos, VSS). The switch then
works near 0 V on both edges, and an off switch leaves only the small series capacitance on the
node.
