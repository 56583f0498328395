# Whole-circuit runs on the extraction cost 1.6 times more

**Seen.** A 30 ns piece of the chain's in-circuit LO run at tt took 34.0 s of
CPU with the schematic core and 52.3 s with the drawn cell's extraction (350
transistors and 1,460 capacitors against about 180 instances); without the
extraction's capacitors it took 45.3 s. `chain` at tt went to 25.6 CPU-min and
`top` at tt to 41.0 CPU-min.

**Cause.** Each drawn finger is a device of its own in the extraction, and the
coupling capacitors fill the matrix; the ring's edges hold every run to steps
of picoseconds, so each device is evaluated some 10^5 times a microsecond.

**Fix.** The runs were shortened where their waveforms allow: the tone runs
settle 0.3 us (the IF amplitude is within 0.3 % of its final value after 0.2
us), `top` starts its readings 0.2 us sooner, the LO tuning stops within 0.3
MHz of channel 37, the start-up ring run holds only the ring and its load, and
`lo_range` runs only the codes that cover the band. A coarser time step was
tried and dropped (`top-step-lo-shift.md`). The rows that need whole-circuit
runs are locked at their corners, so CI still exceeds 300 CPU-min; the figure
stands in `signoff/pending` as `ci_time`.
