# Gate drops from two rows crossed in one channel

**Seen.** DRC of the drawn core: 18 m2.2 and 6 via.2 errors in the channel
between the p and n inverter rows.

**Cause.** The p inverters' gates drop into that channel from above and the n
inverters' gates rise into it from below, on pitches of 0.64 and 0.55 um. A
drop from above to the lower of the two gate tracks overlapped, in height, a
rise from below to the upper one, 0.3 um away in x.

**Fix.** The n inverters' gates have their own copies of the six gate tracks,
below those of the p inverters, and lanes at the cell's left edge join each
pair, so drops from above and rises from below never share a height.
