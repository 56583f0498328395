# Drawn core: finger count against trim linearity

## Failure
Magic extracts every drawn finger as a device of its own. The Gm as built has
unit fingers (5 um inverters, 8 um headers, 1.5 um footers, one finger a unit),
so the three paths come to about 2,300 extracted transistors against about
200 instances in the schematic core, where `nf` keeps a segment in one
instance. The whole circuit has about 470 instances, so the whole-circuit
benches on such an extraction would run several times slower than the first
cut, whose CI already took 373 CPU-min.

A first arrangement cut the count to about 400 by drawing each segment as two
halves (one each side of the cell's centre, for a common centroid) with long
fingers and the weights set by W. The `gm` bench at tt on that schematic gave
a mid-code carry step (16 to 15) of 1.51 LSB, against 1.00 LSB with unit
fingers. The kit's transistor models are binned by finger width, with the
widest bin from 7 um: the 2.5 to 40 um fingers of the small segments fall in
three bins whose current per um differs by several per cent, so binary
weights drawn by W are no longer binary.

## Fix
Reverted to unit fingers in `circuits/gm_trim.spice`; the quads and the Gm
now sit in their own cell, `mixgm`, which `core` instantiates, ready for a
layout key. The drawn cell needs a unit inverter of at least 7 um, so that
every trim finger, the 1-unit segment's too, is in the widest bin, and
segment fingers of at most about 100 um. The one-unit and two-unit segments
then cannot be halved, and their three paths' slices are placed about the
centre so that the centroids of the paths differ by well under one unit
pitch. This is a change of the Gm unit (more width at the same current),
which moves gm, the Gm output resistance and the TIA's source, so it waits for
the Gm and TIA interface to settle; `core_layout` stays pending meanwhile.
