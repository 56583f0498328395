# The start-up block run stalls at ff_hot with the new ring

**Seen.** `startup` at ff_hot in the clean-clone CI run of cbf2d21: the run of
the blocks after supply ramps, with the ring held off by en low, did not end
within its 40 minutes; at tt the same run takes about a minute. A 2 us piece
of it at ff_hot did not end in 2 minutes, and the same piece with the ring
taken out ended in seconds.

**Cause.** Not analysed yet. The ring was redesigned for its phase spread
(twice the width, 2 um headers and footers, 1:2 mirrors), and the stall comes
with it: either the ring is not held at rest by en low at ff_hot, or it holds
the simulator to very short steps there.

**Fix.** None yet; `harmix:spec:startup` stands in `signoff/pending` with this
case. The ring run of the same bench, with en following the supply, ended at
ff_hot in 7 minutes; its settling was not read, since the bench reads both
runs together.
