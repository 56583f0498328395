# Rectifier window against the IF

The rectifier integrated a fixed window of 8 clocks (200 ns), one IF period
only at exactly 5.000 MHz. The start-up tone's IF moves one for one with the
LO's error, and the LO is set within 0.3 MHz, so the IF can be anywhere from
4.7 to 5.3 MHz. Over a window that is not a whole number of half periods the
integral of a full-wave rectified sine depends on the phase at which the
window opens. For a phase uniform over a period the held reading then
scatters by the following (a calculation on an ideal rectified sine).

| IF (MHz) | 200 ns window | 350 ns window |
|----------|---------------|---------------|
| 4.70     | ±4.5 %        | ±5.1 %        |
| 5.00     | 0             | ±5.9 %        |
| 5.10     | ±1.5 %        | ±5.7 %        |
| 5.30     | ±4.0 %        | ±4.5 %        |
| 5.66     | ±7.0 %        | ±0.7 %        |

The smallest step that the search must decide is a few percent of the
residual near the null, and `detect_step` moves a reading by 2.2 to 2.8 mV for
a 10 % step at 7 mV. A scatter of ±4 % is then most of a 10 % step and more
than a 5 % step, so no fixed window (and no longer one) serves the whole IF
range. The landed `detect` deck with a steady 10 mV tone gave held readings
that scattered by 3.0 mV peak to peak at 5.3 MHz and 3.7 mV at 5.66 MHz (tt).

## Fix

The window is now taken from the IF itself. The int pin only arms a gate in
the rectifier. A latch keeps the sign seen when int rises, an XOR with the
live sign gives an edge at every second sign change, and two flip-flops
cleared by int open the gate at the first such edge and close it at the next,
exactly one IF period later. The commutator and the mirror's steering follow
the gate; the integrator's reset still follows int and the holds. int is held
for 14 clocks (350 ns), which covers half a period of wait and a whole period
at 4.7 MHz (319 ns), so the frame went from 16 to 24 clocks (settle 6, int 14,
hold, auto-zero, compare, dump).

On the rectifier alone at tt (schematic, a 7 mV tone, nine readings at 0.1 ns
steps), the gate spanned 212.7 ns at 4.7 MHz and 188.6 ns at 5.3 MHz, and the
held readings scattered by 0.51 and 0.53 mV peak to peak, against 3.0 mV for
the fixed window at 5.3 MHz. The remaining scatter falls with the time step
(about 1 mV at 0.2 ns steps), so it is the simulator's placement of the gate
edges, and `detect_if` runs at 0.1 ns steps.

`detect_if` checks the decisions themselves: 67 comparisons of 5 % steps at 7
and 30 mV, in both orders, at 4.7 and 5.3 MHz, with the readings starting at 8
phases over a period.
Its first full run at tt got 65 of 67: a sign edge caught by the latch as
int rose left a runt that set the first flip-flop as its clear let go, and
the gate closed half a period early (`doc/design_review.rst`, RV-1). The
flip-flops' clock is now held low for about 1 ns after int rises, and
`detect_if` read all 67 right at tt, ss_cold and ff_hot in the clean-clone CI
run of 09302e5.
