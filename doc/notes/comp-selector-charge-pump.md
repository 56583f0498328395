# Comparator selector charge pumping

With the selector on the preamp's gate, detect at tt showed the held reading on A falling by 0.3 to 0.8 mV at every comparison and B rising by as much, even with equal readings on both. The selector draws channel charge from inp when it turns on at clk, and at turn-off leaves part of it on its node, which the other switch then connects to inn. The 4 us droop figure was almost entirely this pumping.

A mirror selector, a copy switched the other way (on inn during clk, on inp otherwise) with a dummy gate of the input device's size, now pumps the same charge back. The drift is below 0.02 mV per comparison. The copy doubles the charge that the two switched nodes share between the caps in proportion to their difference: each comparison pulls the caps together by about 2 % of their difference at tt and ss_cold and 5 % at ff_hot, which detect reports as kickback_mv.
