# Whole-circuit runs on the extraction cost 1.6 times more

**Seen.** A 30 ns piece of the chain's in-circuit LO run at tt took 34.0 s of
CPU with the schematic core and 52.3 s with the drawn cell's extraction (350
transistors and 1,460 capacitors against about 180 instances); without the
extraction's capacitors it took 45.3 s. `chain` at tt went to 25.6 CPU-min and
`top` at tt to 41.0 CPU-min.

**Cause.** Each drawn finger is a device of its own in the extraction, and the
coupling capacitors fill the matrix; the ring's edges hold every run to steps
of picoseconds, so each device is evaluated some 10^5 times a microsecond.
ngspice's accounting of the 30 ns piece (`.options acct`): 1,515 time points
at the 20 ps largest step, 3.9 Newton iterations a point, and three quarters
of the time in loading the devices; the linear solver takes about an eighth.

**Attempts.**

1. Shorter runs where the waveforms allow: the tone runs settled 0.3 us
   instead of 0.6 us, `top` started its readings 0.2 us sooner, the LO tuning
   stopped within 0.3 MHz of channel 37, the start-up ring run held only the
   ring and its load, and `lo_range` ran only the codes that cover the band.
2. A 40 ps largest step in `top` alone: dropped, the LO moved by 0.3 % against
   the 20 ps run that placed the tone (`top-step-lo-shift.md`).
3. Solver settings on the 30 ns piece and on `chain` at tt: device bypass
   saved 13 % of the piece's CPU but moved the in-circuit LO from 799.0 to
   803.3 MHz; bypass with abstol 1e-10 and vntol 1e-5 moved it to 811.2 MHz.
   Both dropped: they change the simulated ring, not only its cost. A 40 ps
   largest step in every run of `chain`, tuning included, moved the LO by
   0.2 % between the short run that places the tones and the tone run, and
   the IF landed at 12 kHz. Dropped.
4. The tone runs settle 0.15 us (the IF amplitude is within 0.5 % of its
   final value after 0.1 us at tt, ss_cold and ff_hot): `chain` at tt went
   from 25.6 to 18.9 CPU-min with `cg` 24.96 dB; `top` starts its first
   reading 0.15 us after the tone. `comp_offset` takes steps of up to 1 ns
   between the clock edges instead of 0.2 ns: 44 s a draw instead of 97 s,
   with the offsets of two draws within 1 uV. A 1 ns largest step in
   `detect` moved its figures (detect_step 0.41 mV at tt) and was dropped.

5. Where the Newton iterations go, on an 80 ns piece of `chain`'s wanted
   run at tt (`.options acct`): 4,359 time points, 242 of them rejected by
   the truncation-error control, and 16,872 iterations. abstol 1e-10 or
   1e-9, vntol 1e-5 and chgtol each changed the iterations by 2 to 3 %. A
   truncation-error tolerance of 20 (trtol; 7 by default) lets the largest
   step set every step: no point rejected, 6 % fewer iterations, and the
   short run that places the tones and the tone run step alike (their LO
   796.4345 and 796.4327 MHz, against 796.4341 and 796.4632 at the
   default). Kept for the tuning, the placing runs and the tone runs.
   A 30 ps largest step with it cut the iterations by 30 %; `chain` at tt
   gave `cg` 25.12 dB and `fund_rej` 63.8 dB (25.22 and 65.2 dB at 20 ps)
   in 11.1 CPU-min, but at ss_cold the tone run's LO settled 0.43 MHz above
   the placing run, the IF landed at 3.70 MHz and the bench failed (a 210 ns
   window held no whole IF period): `chain` and `compress` keep 20 ps. At
   40 ps the two runs were 0.8 MHz apart. `top`, whose tone sits at
   f_LO + 5 MHz and moves the IF one for one with the LO, takes 30 ps in its
   tuning, its placing run and its readings; with trtol 20 there ngspice
   stopped at 362 ns ('timestep too small') at the comparator's decision,
   so the readings keep ngspice's own truncation-error control (xtrtol 7).
   `top` at tt then made its three decisions right at 28.3 CPU-min (IF
   40.23, 19.46, 1.15 and 20.08 mV; 37.0 CPU-min in the CI run of
   c8d8f3b). The trims in `top` are held behind 100 ohm as in every other
   run instead of through ten kit buffer cells (60 transistors fewer), the
   LO's unit legs are one instance a leg with m (19 transistors fewer,
   `lo_vco.spice`), and `comp_offset` ends after seven decisions, within
   16 uV (0.099 mV sigma at tt, 40 draws, against 0.097 mV).

**Fix.** Partial: the cuts of attempts 1, 4 and 5. The clean-clone CI runs
of 6e0cc26, 6f1adbe and 47ed983, with the same analog benches, took 326.3,
264.9 and 324.3 CPU-min (`doc/datasheet.md`, 7.1): the budget of 300 CPU-min
is met in some runs and not in others. Those runs shared the machine with
other jobs. The clean-clone CI run of ce63aba, alone on an idle 8-core
machine with the model's benches added (103 CPU-min of them), took 246.3
CPU-min and 36 min wall, and its whole-circuit benches printed 40 to 60 % less
CPU than the same benches in the shared runs.
