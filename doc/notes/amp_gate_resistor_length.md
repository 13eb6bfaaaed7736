# CMFB gate resistor under the minimum body length

The first drawing of the CMFB gate resistor (res_high_po, w = 1.41 um, l = 0.5 um) failed Magic's rule P+ poly.1a, "xhrpoly resistor width < 0.35um", at its body. The kit's generator draws the body between the two contact heads 0.16 um shorter than l, so l = 0.5 um gives a body of 0.34 um. KLayout's deck did not flag it, and the extraction read back l = 0.5.

The resistor is now l = 0.52 um in cells/amp.spice and in the layout, which draws a 0.36 um body. Its value rises by about 1 %, to about 394 ohm, and the pole with the M10 gates stays near 1.3 GHz, far above the CM crossovers of 11 to 49 MHz.
