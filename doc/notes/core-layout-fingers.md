# Drawn core: finger count against trim linearity

**Seen.** Magic extracts every drawn finger as a device of its own. With the
Gm's unit fingers (5 um inverters, 8 um headers, 1.5 um footers, one finger a
unit) the three paths come to about 2,300 extracted transistors, against about
200 instances in the schematic, where `nf` keeps a segment in one instance.
A first arrangement with long fingers and weights set by W cut the count to
about 400, but the `gm` bench at tt then gave a mid-code carry step (16 to 15)
of 1.51 LSB, against 1.00 LSB with unit fingers.

**Cause.** A narrow finger carries less current per um than a wide one at the
same bias. At equal Vgs in weak inversion (kit models, tt), the current per um
of a 2.5 um nfet finger is 0.77 of a 105 um one, of a 5 um finger 0.91, and of
7.5 um and wider fingers 0.98 to 1.00. The halves of the small segments (2.5
um inverters, 0.75 um footers, 4 um headers) were narrow, so the binary
weights drawn by W were no longer binary.

**Fix.** The segment current is set by the header and the footer, so those
are what must stay in the widest bin. The footer unit became 7.5u/1.5u (it was
1.5u/1.5u, with the master in `core.spice` to match), every header finger is
8 um or wider, and the 1-unit and 2-unit segments are not halved. The carry
step is 1.11 LSB at tt, 1.22 at ss_cold and 1.02 at ff_hot (`gm`, extracted),
against 1.00, 1.07 and 0.95 with unit fingers: the narrow inverter fingers of
the 1-unit and 2-unit segments still leave about 0.1 to 0.15 LSB. The n inverters are 0.26 um long,
not 0.25 um, because the kit's generator staggers the gate contacts of a
multi-finger nfet shorter than 0.26 um. The drawn cell has 350 devices.
