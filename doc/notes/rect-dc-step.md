# Rectifier response to a DC step

detect applies a 20 mV differential DC step at the TIA output, as a trim change can, at the start of the settle cycles of a 7 mV reading. The reading moved by 0.3 mV at tt but by 4.3 mV at ss_cold and 2.3 mV at ff_hot, more than the 2.2 mV that a 10 % amplitude change gives at 7 mV. With a 2 MHz coupling corner, about 30 % of the step is still there when integration starts, and 100 ns later about 8 %. The commutator multiplies this decaying residue by the sign of the IF, and over one IF period the product does not cancel; its size depends on the IF phase at the window and on the limiter delay, which is why tt happened to read small.

A waveform of detect at ff_hot (schematic, committed rectifier) shows it: the coupled difference at the transconductor's gates jumps by 19.7 mV with the step and has decayed to 3.6 mV when integration starts 100 ns later; over the 200 ns window its mean is 1.48 mV against a 5 mV signal amplitude there. The limiter shares the same gates, so the residue also moves the commutator's switching instants.

Attempts, each run as detect on the schematic at tt, ss_cold and ff_hot:

1. The comparator rework for comp_offset (three stored preamplifier stages) changed the figure to 1.89 mV at tt, 1.24 mV at ss_cold and 3.18 mV at ff_hot (clean-clone run of cbf2d21).
2. A 5.2 MHz coupling corner at ss_cold (37 kohm bias resistors, 8 MHz at ff_hot) with part of the transconductor's tail from a resistor across the supply: 4.02 mV at ff_hot, worse, and detect_step fell to 1.52 mV there (limit 1.5). Dropped.

3. The bias resistors alone, with the rest of the committed rectifier: 65 kohm (a 4.1 MHz corner at tt) gave 2.84, 3.55 and 1.42 mV at tt, ss_cold and ff_hot, with detect_step down to 1.69 mV at ff_hot; 50 kohm (5.3 MHz) gave 1.84, 2.93 and 0.41 mV, with detect_step 1.42 mV at ff_hot, missed. Dropped.

The three attempts above left the figure at 1.89, 1.24 and 3.18 mV, and the analysis that closed them assumed the fixed window that opened right at the end of a 100 ns settle.

4. With the reading window taken from the IF (`doc/notes/rect-if-window.md`) the frame grew to 24 cycles with 6 settle cycles (150 ns), and the gate opens at the first sign edge after that, 150 to 256 ns after the step at 4.7 MHz. The same 65 kohm class of corner then works: 67 kohm (l 67 um, a 4.0 MHz corner, 40 ns a neper) gave 0.47, 0.81 and 0.13 mV at tt, ss_cold and ff_hot, with `detect_step` 2.27, 2.46 and 1.72 mV (detect on the schematic, runs of the working tree before the clean-clone run). An 87 kohm corner (3 MHz) gave 0.99 mV at tt, which would leave ff_hot near the limit, so 67 kohm was kept. This is the fix.
