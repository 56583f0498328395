# LO coarse range too narrow at ss

The first lo_range sweep (base 10 units, coarse legs 1 to 8 units, vctrl leg 2 units) gave 440 to 760 MHz at tt
and only 307 to 514 MHz at ss_cold, a ratio of 1.7 from code 0 to code 15 where the corners need about 2.3. The
frequency rises much more slowly than the leg current at the top codes, where the headers leave saturation and
the inverters, in series with their enable devices, set the speed. The base was cut to 2 units, the headers and
footers were made 3x wider, the cross pair went from 0.7 to 0.6 of the main inverters and the enable devices to
3x the main devices. The sweep now spans 380 to 1710 MHz at tt and -40 C and 260 to 1150 MHz at ss_cold.
