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

The cause is not found. Two runs by hand narrow it.

- An idle comparator is not enough to explain it. The rectifier and
  comparator alone at tt (nominal devices, ideal tones of 4.0 and 2.3 mV)
  decided right after the same 10 us with no clock, holding 823.9 against
  826.0 mV.
- The comparator's kickback is the main suspect. In the same pair at tt, a
  held best reading moved by +2.3 mV at the first compare after it was
  written, and by -0.5 mV at each compare after that. `detect` prints
  2.2 to 6.0 mV of kickback on the cap that is not written. Near the null,
  a held difference is about 2 mV.

## Fix

Not fixed yet. The kickback on the held caps is to be cut and the draws run
again. The draws stand in `signoff/pending` as `calibrate_stuck_decision` and
`calibrate_near_null`.
