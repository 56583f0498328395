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

**Fix.** Partial: the figures of the last clean-clone CI run stand in
`doc/datasheet.md` (7.1), and what is still over the 300 CPU-min budget in
`signoff/pending` as `ci_time`.
