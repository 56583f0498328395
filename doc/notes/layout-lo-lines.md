# LO lines of unequal capacitance

**Seen.** `lines` at tt on the first clean extraction: the six LO lines read
50.66, 50.52, 49.96, 49.80, 49.25 and 48.95 fF, a spread of 1.71 fF against
the 2 fF row, falling from path 1 to path 3.

**Cause.** The quads' gate drops rise from below to their LO track, and path
1's tracks sit highest, so its drops were the longest metal 2 and crossed the
most other lines.

**Fix.** Every LO drop runs on past its own track to the top of the LO group,
and every IF drop down to the bottom of the IF group, so each line carries the
same metal 2 and crossings. The spread is 0.49 fF (`lines`, tt, extracted).
