# Whole-circuit run with the sequencer did not finish

**Seen.** The first `top` run at tt (2 us of the whole circuit with the
sequencer in d_cosim) did not end within its 50 minutes, where a chain run of
the same circuit without XSPICE devices takes about 10 minutes a microsecond.

**Cause.** ngspice cuts the transient tolerance trtol from 7 to 1 for the whole
circuit as soon as any XSPICE device is present ("Reducing trtol to 1 for xspice
'A' devices"), which shortens every time step of the analog part.

**Fix.** `set xtrtol=7` in the deck's control section keeps the usual tolerance;
the bridges here are digital. The run then took 30 minutes at tt.
