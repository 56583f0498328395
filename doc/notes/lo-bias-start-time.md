# LO bias lines too slow to follow en

A first cut powered the unit reference and the bias mirrors down with en. In lo_dev at tt the header bias vbp
took about 20 ns to come down from vdd after en rose, because about 2 pF of header and footer gate is charged by
the 15 uA of the coarse legs. The reference now runs whatever en is, and en only gates the ring through its
series enable devices.

Even with the bias running, the start of the ring kicks vbp and vbn through the gate-drain capacitance of the
headers and footers. With a 1:9 mirror, lo_start at tt read 12 % above the settled frequency 10 ns after en,
recovered over about 40 ns, and the three phase spacings read 115, 115 and 130 degrees 10 ns after en. A 1:3
mirror (and three times the unit current) cut the frequency error to about 4 % and the phase error 10 ns after
en to 0.4 degrees, and lo_range measures from 8 ns after en.
