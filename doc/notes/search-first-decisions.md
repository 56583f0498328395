# The start-up search's first decisions

The start-up search left some draws at mid code. `make calibrate` at 09302e5
stopped two draws at (16, 16), 1 LSB from their best codes, with q high at
every compare (`doc/notes/calibrate-near-null.md`). With each reading's noise
and the held reference's moves folded in, `model_trim` ended draw 23 at
ff_hot at mid code, 25.6 dB against the 30 dB row.

## Cause

Two effects, both outside what the benches then looked at.

- **The first write of B moved the held reference.** The hold caps sat at
  their power-up level (10 to 13 mV at ss_cold and 0.09 V at ff_hot in the operating
  point) until written. The first trial's write of B swung B by about 0.55 to
  1 V. The comparator's input stage follows B while the selector holds inn on
  the preamp, and its tail node couples through the mirror selector's dummy
  gate onto A. `detect_start` in the landed order (reference on A in frame 0,
  trials on B from frame 1) read A's move at the first compare as 3.01 mV at
  tt and 5.20 mV at ff_hot, so all four 5 % trials at 7 mV read not better
  (4 of 8 right). At ss_cold one run read 2.15 mV (4 of 8) and a second, whose
  only change was the trial amplitude of frame 1, read -0.17 mV (8 of 8): the
  step is large and the result not stable. `detect_if` had hidden it, since
  its first reading is not counted.
- **Every trial of a round was compared with one noisy reading.** The model's
  output noise at the TIA output is 260 to 316 nV/sqrt(Hz) at 5 MHz, so a
  reading over one IF period carries 0.65 to 0.79 mV rms of IF amplitude
  ((pi/2) sqrt(S/2T)). A 1-LSB step moves the residual by 1.7 to 4.2 mV. A
  reference that came out low made every trial of the round read not better,
  and the search ended where it started.

`model_trim` with both (ten noise seeds on each DC sign, twenty searches a
draw; `model_trim` runs of the working tree at 3 corners x 40 draws) gave
27.0, 36.5 and 25.6 dB worst at tt, ss_cold and ff_hot, 10 draws of 120
under 30 dB.

## Attempts

The search was run in Icarus on the same 120 draws' tables, worst of 800 runs
a corner, estimated from the tables' amplitudes. The noise is the model's
(x1), or scaled to allow for the rectifier's and comparator's own.

| attempt | worst at ff_hot, noise x1 | noise x1.5 | kept |
|---|---|---|---|
| caps held in reset and both written by the first reading, search as landed | 29.0 dB | 25.6 dB | yes, as part of the fix |
| the best code read again before every trial, one vote | 35.5 dB | 28.3 dB | no |
| read again before every trial, a trial accepted only on two yes votes, rejected at the first no | 25.6 dB (stuck at mid) | 25.6 dB | no |
| read again before every trial, two agreeing votes of up to three | 36.3 dB | 30.3 dB | yes |
| integration over four IF periods (noise halved) | not run | | no: frames twice as long in `top`, `top_lsb`, `detect`, `detect_if` and `detect_start`, about 90 CPU-min more of CI, and a four times larger integrator whose dump kicks vrst (29 kohm) |

## Fix

- `seq` holds both holds high while it is in reset, with dump high, so both
  caps follow the idle level, and the first reading goes on both caps. The
  first trial then steps a cap by a few mV only.
- `seq` takes a `reference` input. A reading taken while it is high is held
  as the best with no compare.
- `cal` reads the best code again as a reference before every trial, so each
  trial is compared with the reading just before it, and decides a trial by
  two agreeing votes of up to three (reference, trial) pairs. A trial costs
  four to six readings instead of one, and a search in the model takes about
  60 readings (100 in nine of ten) against 17.
- The first reading, written to both caps from their idle level, held 0.49,
  0.61 and 0.0 mV above later readings of the same 7 mV at tt, ss_cold and
  ff_hot in a review's hand-run deck (0.59, 0.92 and 0.08 mV in
  `detect_start`), which takes about half of a 5 % step's margin. The first
  trial therefore follows a reference reading of its own too, at the cost of
  one reading a search.

`detect_start` in the new order (first reading on both caps, a reference on
B, then four trials on A compared with it, runs of the working tree) reads 8
of 8 at every corner, with B moving by 0.005, 0.005 and 0.002 mV at the first
compare and by -0.008, 0.001 and -0.021 mV at each later one at tt, ss_cold
and ff_hot. The deck's sources had one fault of their own on the way: the
frame number as a node voltage solved a hair below 1 in one run, and the
first trials of both copies read the reference's amplitude. The frame's
parity is now taken from time.

Both readings of a pair now follow a code change, so the DC share of a code
change enters a vote from both sides, and the three votes of a trial carry it
alike. The model carries it with both signs, and the worst draw stays above
the row. A comparator stuck high or low now takes the search to codes
(0, 0) through 1857 readings, where the landed search stayed near mid code;
a rule that made a stuck comparator read not better (a yes needed from each
cap) would reject a better trial on a single wrong vote, as the
confirm-better attempt above does, and was not taken.

In the clean-clone CI run of ef4d08d, `detect_start` read 8 of 8 at tt,
ss_cold and ff_hot with the moves above, and `model_trim` (model, twenty noisy
searches a draw, worst of them) gave 41.0, 39.2 and 39.9 dB worst of 40 at
tt, ss_cold and ff_hot against 26.6, 25.3 and 25.6 dB at mid code; no draw
ended more than 1 LSB from its table's best code. The `make calibrate` draws
on transistors have not been run again with this search.
