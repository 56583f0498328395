# Core precharge missed intermediate supply ramps at ss_cold

**Seen.** `core_startup` at ss_cold with supply ramps of 7 to 10 us: the core
took 11 to 13 us after the ramp to settle, against the 10 us start-up row; 1 us
and 20 us ramps were fine.

**Cause.** The power-up inverter that drives the Gm gates' precharge switches
had a standard pfet, whose |Vt| is near 1 V at ss_cold. On a ramp of 7 us or
more the RC timer's lag behind vdd stays below that, so `precharge` peaked at
0.3 to 0.7 V and the switches never closed. The gates then lagged vcm by 0.4 V
through 1.3 Mohm, about 60 uA of common-mode current reached the TIA, and the
common-mode integrator wound down and overshot.

**Fix.** An lvt pfet in the power-up inverter. At ss_cold the core now settles
0.9, 0, 0, 3.3, 8.3, 5.9 and 2.3 us after ramps of 1, 7, 10, 12, 15, 20 and
30 us. The 15 us ramp keeps only 1.7 us of margin; the `core_startup` row holds
the core to 10 us over 1 to 20 us ramps at every corner.
