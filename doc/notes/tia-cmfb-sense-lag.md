# TIA common-mode margin after the wider differential loop

The differential loop was widened to take back the loss at 5 MHz that the core's 1.2 to 2 kohm outputs cause. The input pair went to 40 uA a side, Cc from 0.98 pF to 0.66 pF and C_F from 0.62 pF to 0.3 pF, and the loads, the CMFB diodes and the CMFB tail were doubled with it. The common-mode loop is integrated on the same Miller capacitors, so its crossover rose from 12 MHz to 19 MHz, and its margin fell to 49 degrees at ff_hot (tia_stb, schematic core). With Cc alone cut to 0.53 pF it was 47 degrees at tt.

The lag came from the sense network. In common mode the two 100 kohm sense resistors and their 0.1 pF capacitors drove the 0.44 pF gate of the W 120 CMFB pair, which gives a pole near 5 MHz and a zero near 16 MHz. Larger sense capacitors alone brought the phase margin back, but left a gain margin of 7 dB at ss_cold. More degeneration hardly moved it, because the pair's gate and source capacitances bypass the degeneration above 50 MHz.

The sense capacitors are now 0.2 pF and the CMFB pair W 60, with 9 kohm of degeneration in place of 5 kohm. In tia_stb on the schematic core the common-mode margin is 82 degrees at tt, 96 at ss_cold and 74 at ff_hot, with a gain margin of 9.6 dB or more (9.9 dB before), and the output common mode is within 17 mV of vcm. A W 40 pair with 11 kohm and a larger tail was also tried. It left the CMFB tail only 60 mV above its vdsat at ss_cold and the output common mode 28 mV below vcm, and was not kept.
