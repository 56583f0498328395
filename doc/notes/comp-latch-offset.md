# Comparator offset set by the latch

The first comparator reached comp_offset of 1.19 mV sigma over 40 draws at tt (schematic), 1.15 mV at the
0.35 V input level and 0.35 mV at 0.9 V, against 0.3 mV. The auto-zero stored the offsets of the two
preamplifier stages, but the decision was set by the StrongARM, whose offset nothing stored. A deck of the
latch alone gave 6.8 mV sigma in 12 draws, mostly from its 1 um by 0.15 um cross-coupled pairs, and the
preamplifier's gain at the latch input when it fired was only 3 at 0.35 V. At that level the first stage's
input devices had 0.18 V across them, so its gain was 1.3, and the latch fired 8 ns after clk rose, before
the second stage had settled.

The preamplifier now has three resistor-loaded stages of gain 3 to 4, each with its output offset stored,
and its gain at the latch input is 29 at tt and 57 at ss_cold. The loads drop 0.45 V, which leaves the
first stage in saturation down to 0.2 V at its input, and the later stages take their gate bias from an
nfet Vgs. The latch fires when clk falls, so the preamplifier settles over the whole clk cycle, and q is
valid early in the dump cycle. The StrongARM's cross-coupled pairs are 4 um and 6 um by 0.5 um, and its
inputs rest at vdd.

Draws with the mismatch of single device groups switched off (by their `mult`) showed a second term of
0.15 mV at 0.9 V from the first storage's reset switches, whose mismatched charge was injected as a
difference. Each storage node now has a switch between its two sides that opens after the switches to its
bias, so the last charge injected is common mode.

comp_offset now gives 0.115 mV sigma over 40 draws at tt (0.091 mV at 0.35 V, 0.086 mV at 0.9 V,
schematic). The comparator draws 0.071 mW at tt in detect.
