# A row's well left floating

**Seen.** First LVS of the drawn core: "port vdd lacks 39 pfet_01v8 body",
with the well of the p switch row as an unmatched net.

**Cause.** Each row's body is tied to its rail through the dummies at its
ends, which drop to the rail track of the neighbouring channel. The p switch
row's dummies dropped into the channel above it, which holds only the trim
bit tracks, so their drop ended on a piece of its own.

**Fix.** The p switch row's dummies drop into the channel below, which holds
vdd.
