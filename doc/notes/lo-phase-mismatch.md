# LO phase spread under mismatch

lo_start at tt with 30 mismatch samples (code 1, vctrl at vdd/2) gave a sigma of 3.7 to 5.4 degrees on the
three spacings of the buffered outputs and 2.7 to 4.0 degrees at the ring nodes, against the 0.7 degrees that
the trim budget assumes. Single-device runs put about 1 to 2 degrees on each one-sigma shift of a main
inverter, a cross-pair device or a first buffer inverter, all at L 0.15 um, where the kit's mismatch model
gives a W 1 um nfet about 20 mV of Vt sigma; the header adds about 0.6 degrees for each 1 % of current.
Moving the main, cross-pair and buffer devices to L 0.3 um with twice the width brought the output spacing
sigma to 0.7 to 1.5 degrees, but cut the top of the range at ss_cold to about 510 MHz and would need about
2.4 mW at 799 MHz, so it was not taken. This stays open.
