# The trim search read from a worst-case detector

**Seen.** First `model_trim` at ff_hot: draw 23 (mid code 25.6 dB, best code
(10, 10) at 47.6 dB) ended at (14, 16), 26.6 dB, against the 30 dB row,
while the same search without DC steps found the best code. The readings
took each code change's DC step at the TIA output (up to 35 mV between
neighbouring codes in a draw) through the smallest held-reading gain that
`detect_step` allows (1.5 mV for a 10 % step at 7 mV) and the worst DC share
of the crossings (4.05 mV for a 20 mV step), as if every change read worse.

**Cause.** Both bounds together overstate the DC step's share of a reading
by about two to four times: detect's own figures at the corners give a held
change of 2.24 to 2.84 mV for the 10 % step and 1.87 to 3.01 mV for the DC
step, so the share referred to the IF is 0.024 at tt and ss_cold and 0.047 at
ff_hot, against the bounds' 0.095. A reading's DC error also takes the sign
of the IF's phase at the window, not always the worse one.

**Fix.** The search runs on each draw with the DC share of detect's figures
at the corner, once with each sign, and the worse of the two is the row;
with these, the tt and ff_hot draws of the first run ended at 41.1 dB or
more. A detector run of each draw (TIA, rectifier and comparator for five
readings, `detect`'s tolerances) gave held gains of 4.28 and 3.47 mV/mV and
DC shares of 0.133 and 0.176 at tt and ff_hot, but costs about 34 CPU-s a
draw; without the TIA (a 200 ohm source) or at reltol 1e-3 it ran in 27 to
29 s and its figures moved by up to a factor of five. The typed figures stand
in `signoff/pending` as `model_trim_detector` until a detector run fits the
budget.
