# Comparator storage settling

A two-stage version of the new preamplifier had 200 fF and 400 fF storage capacitors, to divide less signal
into the next gates. In a dev deck of comp_offset at tt, four of twelve draws ended between 1 mV and 4 mV,
with 18 mV to 77 mV at the latch input at the last decision. While az holds a
storage node, its capacitor loads the previous stage's output in full: 150 kohm and 200 fF gave 30 ns,
longer than the 25 ns az cycle. The common mode kicked by each reset had not settled when az ended, drifted
after it, and was kicked again at the next reset, so the stored offsets never settled.

Each storage now settles within about 7 ns during az (load resistor times storage capacitor, 50 fF to
70 fF), and the next stage's gates are kept small to match, which takes a third stage to reach the gain.
The same dev deck, with the start described in comp-offset-search-start.md, then gave 0.11 mV sigma in
twelve draws.
