# Rectifier response to a DC step

detect applies a 20 mV differential DC step at the TIA output, as a trim change can, at the start of the settle cycles of a 7 mV reading. The reading moved by 0.3 mV at tt but by 4.3 mV at ss_cold and 2.3 mV at ff_hot, more than the 2.2 mV that a 10 % amplitude change gives at 7 mV. With a 2 MHz coupling corner, about 30 % of the step is still there when integration starts, and 100 ns later about 8 %. The commutator multiplies this decaying residue by the sign of the IF, and over one IF period the product does not cancel; its size depends on the IF phase at the window and on the limiter delay, which is why tt happened to read small.

This is not fixed. A higher corner trades directly against the gain at 5 MHz (3.5 MHz would leave about a third of the error and cost 1.6 dB), so the better remedy is a smaller DC step at the source, from the core's common-mode loop, or a longer settle than four cycles.
