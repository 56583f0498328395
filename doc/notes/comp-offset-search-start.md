# Offset search started before the comparator settled

comp_offset searches the trip point by successive approximation, and its first decision sets which half of
the range the search can reach. With the three-stage comparator, 12 of the 24 offsets of twelve draws
in a dev run at tt ended within 1 uV of zero. The first decision came one az cycle after the operating
point, while the storage nodes were still settling from it: the latch input read 4 mV with no input difference, so the first step
went the wrong way, and every later step could only approach zero from the far side.

The first two readings now only settle the comparator, and the search starts at the third. The sequencer
takes no decision from the first reading after reset either. The window in which the search moves the
input difference starts 10 ns into the dump cycle, after the latch has fired on the falling edge of clk.
