# Start-up search near the null on transistors

`make calibrate` at 09302e5 ran the whole start-up search on transistors
(drawn cell from its extraction, other blocks from their schematics). Two
draws stopped at the mid code, (16, 16), 1 LSB from their best code (17, 16):
draw 1 at tt and draw 1 at ss_cold. In both, the comparator's q stayed high
through every compare, so every trial read not better. At tt that left
38.7 dB where the best code gives 56.2 dB, although the IF residual at the
TIA output fell from 4.0 to 2.3 mV at (17, 16). Draw 2 at ss_cold ended at
(20, 19), 2 LSB from its best code (20, 17). It read (20, 19) not better
than (20, 18), and four compares later read it better, with residuals of
9.2 against 3.3 mV.

## Cause

Two runs by hand narrowed it. An idle comparator did not explain it: the
rectifier and comparator alone at tt (nominal devices, ideal tones of 4.0 and
2.3 mV) decided right after the same 10 us with no clock, holding 823.9
against 826.0 mV. In the same pair a held best reading moved by +2.3 mV at the
first compare after it was written and by -0.5 mV at each later one.

`detect_start` then showed the cause of the stuck draws: the first write of
cap B from its power-up level moves the held reference on A by 3.0 mV at tt
and 5.2 mV at ff_hot, and every trial of the first round was compared with
that one reading and its noise (`doc/notes/search-first-decisions.md`).
Draw 2 at ss_cold's disagreeing decisions were not traced further.

## Fix

The sequencer holds both caps at the idle level in reset and writes the first
reading to both, and the search reads the best code again before every trial
and decides a trial by two agreeing votes of up to three
(`doc/notes/search-first-decisions.md`). The draws have not been run again
with that logic, and stand in `signoff/pending` as
`calibrate_stuck_decision` and `calibrate_near_null`.
