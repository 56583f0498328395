# LO phase spread under mismatch

The first cut's LO read 3.7 to 5.4 deg sigma on the phase spacings from the crossings of its buffered
outputs (lo_start, 30 samples at tt, schematic). The quads respond to the fundamental of each differential
gate drive, and the crossings overstate its spread. lo_phase reads that fundamental under the core's LO load.
On the first cut it gave the following sigmas of the three spacings over 40 samples (schematic), against a
limit of 2.0 deg.

| corner | 2-1 (deg) | 3-2 (deg) | 1-3 (deg) |
|---|---|---|---|
| tt | 1.91 | 2.06 | 2.47 |
| ss_cold | 1.96 | 1.99 | 2.46 |
| ff_hot | 2.54 | 2.79 | 2.93 |

A 10 mV gate offset on one device at a time (nominal devices, channel 37) gave each device's share. At tt
the spread was set by the stage headers (about 1.0 deg), the main nfets (0.9 deg each), the first buffer
nfets (0.8 deg each), the cross-pair nfets (0.6 deg each) and the buffer latch nfets (0.4 deg each); the
sum of squares, 2.3 deg, matched the samples. The nfets weigh heavily because the kit's Vt spread at L 0.15 um
grows fast below W 2 um (20 mV at W 1 um, 35 mV at 0.6 um, 55 mV at 0.42 um).

Doubling the width of the whole ring, its reference, mirrors, headers, footers, first buffer inverters and
latches (lengths kept, so the frequency and bias settling stay) gave 1.91, 1.98 and 1.96 deg at ff_hot and
2.6 mW at tt. The offsets then showed the headers at 1.4 deg at ff_hot, where they ran at gm/Id 10 and a stage
with 1 % more current moved its phase by 1.2 deg. Headers of L 2 um at W/L 36, footers of L 2 um at W/L 18
and 1:2 mirrors, for the same gate area, gave the figures below (lo_phase, 40 samples, schematic), with
2.66 mW at tt and lo_range met at every corner and temperature. The bias lines now settle from the start
with a time constant near 15 ns at ff_hot (10 ns before), so lo_phase measures from 80 ns after en and
lo_range waits up to 115 ns at 85 C.

| corner | 2-1 (deg) | 3-2 (deg) | 1-3 (deg) |
|---|---|---|---|
| tt | 0.85 | 0.89 | 1.10 |
| ss_cold | 0.94 | 0.95 | 1.16 |
| ff_hot | 0.96 | 1.05 | 1.17 |

Two changes were tried and dropped. Main and cross-pair nfets at L 0.25 um (W/L kept) slowed the ring from
800 to 508 MHz at tt on the same code. Mirrors of 1:1, to speed the bias lines, took 2.86 mW at tt at
772 MHz, over the 2.8 mW allowed.

The unit legs of the starving reference later became one instance a leg, with m and mult (the kit divides
a device's mismatch by the square root of mult, as for that many units drawn apart), which changed which
random numbers each ring device draws. lo_phase then read 1.20, 1.18 and 1.52 deg on spacing 2-1 at tt,
ss_cold and ff_hot (clean-clone CI run of 6e0cc26). At ff_hot with 120 samples, the netlist before the change
read 1.14, 1.12 and 1.11 deg on the three spacings, the same netlist with its unit legs moved to the end of
the subcircuit (no device changed) 1.33, 1.39 and 1.19 deg, and the netlist with one instance a leg 1.41,
1.21 and 1.19 deg. The figure moves by about 15 % with the assignment of the draws alone, and the change of
the legs moves it no more than that.
