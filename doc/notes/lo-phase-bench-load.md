# LO phase bench too slow with the whole core as load

The first lo_phase loaded the ring with the core itself, which now holds the drawn cell's extraction (about
350 devices and 1460 capacitors behind the quads). One sample took 95 to 107 CPU-s for 100 ns, against 15 for
the ring with the quads alone, and 40 samples at three corners would have cost about two CPU-hours.

The bench now loads each LO line with the quads (schematic) on shared RF pins, their coupling capacitors on
the IF side, the RF termination, pads and balun, and the LO lines lumped from the extraction: 20.4 fF to
ground on each line and 13.6 fF between the two lines of a pair, beside the 2 ohm and 8 fF outside the cell.
The ring is the first instance in both decks, so a sample draws the same ring mismatch in each. Two samples
at each corner gave the same spacings within 0.06 deg and the same LO power within 2 % (lo_phase, schematic
ring). The lumped values must follow the extraction when the core's layout changes.
