* moltap controller tap loads
* controller loads: four flip-flop clock pins on every tap, as lockdet's on TAP0, each an inv_1 (a kit
* flip-flop's clock pin is an inverter of inv_1's sizes: four of either with 6 fF on a tap buffer move its
* edge by under 0.1 ps, and the inverter has a seventeenth of the flip-flop's transistors). Their own
* supply keeps the loads' current out of the IP's supply current.
VDDL VDDL 0 {vdd}
XL1A L1A TAP1 VDDL 0 sg13g2_inv_1
XL1B L1B TAP1 VDDL 0 sg13g2_inv_1
XL1C L1C TAP1 VDDL 0 sg13g2_inv_1
XL1D L1D TAP1 VDDL 0 sg13g2_inv_1
XL2A L2A TAP2 VDDL 0 sg13g2_inv_1
XL2B L2B TAP2 VDDL 0 sg13g2_inv_1
XL2C L2C TAP2 VDDL 0 sg13g2_inv_1
XL2D L2D TAP2 VDDL 0 sg13g2_inv_1
XL3A L3A TAP3 VDDL 0 sg13g2_inv_1
XL3B L3B TAP3 VDDL 0 sg13g2_inv_1
XL3C L3C TAP3 VDDL 0 sg13g2_inv_1
XL3D L3D TAP3 VDDL 0 sg13g2_inv_1
XL4A L4A TAP4 VDDL 0 sg13g2_inv_1
XL4B L4B TAP4 VDDL 0 sg13g2_inv_1
XL4C L4C TAP4 VDDL 0 sg13g2_inv_1
XL4D L4D TAP4 VDDL 0 sg13g2_inv_1
XL5A L5A TAP5 VDDL 0 sg13g2_inv_1
XL5B L5B TAP5 VDDL 0 sg13g2_inv_1
XL5C L5C TAP5 VDDL 0 sg13g2_inv_1
XL5D L5D TAP5 VDDL 0 sg13g2_inv_1
XL6A L6A TAP6 VDDL 0 sg13g2_inv_1
XL6B L6B TAP6 VDDL 0 sg13g2_inv_1
XL6C L6C TAP6 VDDL 0 sg13g2_inv_1
XL6D L6D TAP6 VDDL 0 sg13g2_inv_1
XL7A L7A TAP7 VDDL 0 sg13g2_inv_1
XL7B L7B TAP7 VDDL 0 sg13g2_inv_1
XL7C L7C TAP7 VDDL 0 sg13g2_inv_1
XL7D L7D TAP7 VDDL 0 sg13g2_inv_1
XL8A L8A TAP8 VDDL 0 sg13g2_inv_1
XL8B L8B TAP8 VDDL 0 sg13g2_inv_1
XL8C L8C TAP8 VDDL 0 sg13g2_inv_1
XL8D L8D TAP8 VDDL 0 sg13g2_inv_1
