# Guard rings that touch merge their contacts

**Seen.** First DRC of the drawn core (`signoff run signoff/core.toml`): 720
licon.1 errors (licon should be rectangle), 716 licon.2 and 501 diff/tap.3,
in columns along the sides where two devices' guard rings met.

**Cause.** The slices were placed so that each guard ring touched the next.
The kit's generator puts a column of contacts in the middle of each 0.17 um
ring side, so two touching sides put two columns 0.17 um apart, which merged
into odd shapes, and rings of unequal width left tap gaps under 0.27 um.

**Fix.** Every device in a row stands 0.4 um or more from the next, and the
gap between two rings is filled with tap over the height they share, so each
row is still one body net, tied at its dummies.
