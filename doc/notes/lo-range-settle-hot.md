# LO range read before the ring settles at 85 C

The first lo_range that ran only the codes around the band waited a fixed 40 ns after en before counting
periods. At tt and -40 C every run had settled to within 0.04 % between the two halves of its window, but at
tt and 85 C one run (code 1, vctrl 0) still moved 0.25 % (schematic). The start of the ring kicks the bias
lines, and they recover with a time constant near 6.5 ns at -40 C and 10 ns at 85 C. A reading taken too
early is high, and a code's top read high could close a gap that is there.

Each run now measures the period over the first and the last four of its eight periods. A run that moves by
more than 0.03 % is run again with 15 ns more settling, and the later runs keep the longer wait. The post
script rejects any run that moves by more than 0.05 %. lo_range at tt then waited 41 ns at -40 C and 56 to
71 ns at 85 C (schematic).
