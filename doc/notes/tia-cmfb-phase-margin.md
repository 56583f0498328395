# TIA common-mode loop margin

With the whole first-stage load driven by the CMFB diode, the common-mode loop had 23 degrees of margin at 15 MHz in tia_stb at tt. The CMFB pair's gain into the loads was higher than the differential loop's feedback factor, and the load gates (W 40, L 1 each) put a pole near 20 MHz on the CMFB diode node. A second, smaller error was a 35 mV offset of the output common mode, set by the ratio of the CMFB tail to the load mirror.

The loads and the second stage moved to L 0.5 at the same current density, which cuts the diode node's capacitance fourfold. The CMFB pair got about 5 kohm of source degeneration, and the sense capacitors grew to 0.1 pF so that the sense network does not lag against the CMFB pair's gate. The CMFB tail was sized from the measured load-to-diode ratio. The common-mode margin is now 49 degrees or more at tt, ss_cold and ff_hot, and the output common mode is within 15 mV of vcm.

An earlier reading of 0 degrees was a bench fault, not the circuit: the four probe copies shared one vcm node behind 10 kohm, so the common-mode injection of one copy reached the others through the CMFB pairs' gates. Each copy now has its own vcm resistor.
