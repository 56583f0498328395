# Rectifier response to a DC step

detect applies a 20 mV differential DC step at the TIA output, as a trim change can, at the start of the settle cycles of a 7 mV reading. The reading moved by 0.3 mV at tt but by 4.3 mV at ss_cold and 2.3 mV at ff_hot, more than the 2.2 mV that a 10 % amplitude change gives at 7 mV. With a 2 MHz coupling corner, about 30 % of the step is still there when integration starts, and 100 ns later about 8 %. The commutator multiplies this decaying residue by the sign of the IF, and over one IF period the product does not cancel; its size depends on the IF phase at the window and on the limiter delay, which is why tt happened to read small.

A waveform of detect at ff_hot (schematic, committed rectifier) shows it: the coupled difference at the transconductor's gates jumps by 19.7 mV with the step and has decayed to 3.6 mV when integration starts 100 ns later; over the 200 ns window its mean is 1.48 mV against a 5 mV signal amplitude there. The limiter shares the same gates, so the residue also moves the commutator's switching instants.

Attempts, each run as detect on the schematic at tt, ss_cold and ff_hot:

1. The comparator rework for comp_offset (three stored preamplifier stages) changed the figure to 1.89 mV at tt, 1.24 mV at ss_cold and 3.18 mV at ff_hot (clean-clone run of cbf2d21).
2. A 5.2 MHz coupling corner at ss_cold (37 kohm bias resistors, 8 MHz at ff_hot) with part of the transconductor's tail from a resistor across the supply: 4.02 mV at ff_hot, worse, and detect_step fell to 1.52 mV there (limit 1.5). Dropped.

Not fixed. A higher corner trades directly against the gain at 5 MHz, and attempt 2 shows that it does not remove the error at ff_hot. The remedy left is a longer settle: a trim change at the hold cycle of the reading before, instead of at the start of the reading, would give the residue 200 ns instead of 100 ns to decay. That changes the sequencer's timing, which the architecture sets at four settle cycles after a code change, so it waits for a design review.
