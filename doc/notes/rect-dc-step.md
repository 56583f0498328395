# Rectifier response to a DC step

detect applies a 20 mV differential DC step at the TIA output, as a trim change can, at the start of the settle cycles of a 7 mV reading. The reading moved by 0.3 mV at tt but by 4.3 mV at ss_cold and 2.3 mV at ff_hot, more than the 2.2 mV that a 10 % amplitude change gives at 7 mV. With a 2 MHz coupling corner, about 30 % of the step is still there when integration starts, and 100 ns later about 8 %. The commutator multiplies this decaying residue by the sign of the IF, and over one IF period the product does not cancel; its size depends on the IF phase at the window and on the limiter delay, which is why tt happened to read small.

A waveform of detect at ff_hot (schematic, committed rectifier) shows it: the coupled difference at the transconductor's gates jumps by 19.7 mV with the step and has decayed to 3.6 mV when integration starts 100 ns later; over the 200 ns window its mean is 1.48 mV against a 5 mV signal amplitude there. The limiter shares the same gates, so the residue also moves the commutator's switching instants.

Attempts, each run as detect on the schematic at tt, ss_cold and ff_hot:

1. The comparator rework for comp_offset (three stored preamplifier stages) changed the figure to 1.89 mV at tt, 1.24 mV at ss_cold and 3.18 mV at ff_hot (clean-clone run of cbf2d21).
2. A 5.2 MHz coupling corner at ss_cold (37 kohm bias resistors, 8 MHz at ff_hot) with part of the transconductor's tail from a resistor across the supply: 4.02 mV at ff_hot, worse, and detect_step fell to 1.52 mV there (limit 1.5). Dropped.

3. The bias resistors alone, with the rest of the committed rectifier: 65 kohm (a 4.1 MHz corner at tt) gave 2.84, 3.55 and 1.42 mV at tt, ss_cold and ff_hot, with detect_step down to 1.69 mV at ff_hot; 50 kohm (5.3 MHz) gave 1.84, 2.93 and 0.41 mV, with detect_step 1.42 mV at ff_hot, missed. Dropped.

Not fixed. The error does not fall as the corner rises: at ss_cold it grew from 1.24 mV (130 kohm) to 3.55 and 2.93 mV. A waveform of the 50 kohm case at ss_cold shows why: the residue's mean over the window fell to 0.54 mV (against 5.3 mV of signal amplitude at the gates), yet the reading written onto hold cap B moved by 3.0 mV at the write, before any comparison. What counts is the part of the residue that correlates with the sign of the IF, weighted towards the start of the window where the residue is largest; the coupling's phase lead at 5 MHz (22 degrees at 130 kohm, 47 degrees at 50 kohm) moves the IF's zero crossings against the residue's decay, so the figure can grow while the residue shrinks. A held reading moves by about 7 mV per mV of rectified input at the gates (detect_step: 2.7 mV for about 0.4 mV of mean rectified change at tt), so the 1.5 mV limit asks for about 0.2 mV of correlated residue, a hundredth of the step, within 100 ns: with one real pole that costs 3 to 4 dB at 5 MHz, against the margin of detect_step (2.21 mV at ff_hot, limit 1.5). A longer settle is not open either: the code for a reading depends on the decision on the one before, which is taken in cycle 14, so the four settle cycles after the code change are the most that the reading's 16 cycles allow. The best figure stays that of the committed rectifier (1.89, 1.24 and 3.18 mV), and the row stands in `signoff/pending`.
