# Sequencer read every decision backwards

**Seen.** First `top` run at tt: IF amplitudes of 30.9, 15.2, 0.69 and 16.0 mV
over the four readings, so the right decisions are better, better, worse; the
sequencer gave worse three times (right_decisions 1 against 3).

**Cause.** The sequencer took a higher held reading as a larger residual. The
rectifier's held level falls as the IF amplitude rises (about 832 mV with no
signal and 717 mV at 30 mV, `detect` at tt), so with q = (ha > hb) the choice
of the better reading was inverted and the best reading stayed on the worst
code.

**Fix.** `new_better = new_b ? ~q : q` in `logic/seq.sv`, with a comment on the
rectifier's polarity. A deck of the TIA, rectifier and comparator with the
sequencer in d_cosim and the same four amplitudes then gave better, better,
worse, with the comparator's q taking both values.
