# LO enable hold shorted through the stage rail

With en low and the header and footer of each stage switched off, lo_dev at tt showed n1 at 0.43 V instead of
vdd and both l1p and l1n low. Stage 1 cannot be consistent with its input while it is held, and its p and n
outputs share the floating rail b1, so the held-high n1 discharged into the held-low p1 through two on nfets.
The fix keeps the rails biased and breaks the pull paths instead: an enable device in series with the p-side
pull-up and the n-side pull-down of every stage, gated off only when en is low. The held state then draws no
current and the ring starts differentially about 0.5 ns after en rises.
