# Comparator latch loading

In the first comparator the StrongARM outputs drove a NAND set-reset latch directly. In a dev bench at tt every decision for inputs of 1 mV and 0.2 mV kept the previous q, while 50 mV steps switched it correctly. The NAND inputs' capacitance depends on the latch state, so the StrongARM saw unequal loads that favoured the old decision by more than 10 mV at its inputs.

Equal inverters now buffer both StrongARM outputs, and the latch is a NOR pair behind them. Decisions of 0.2 mV are right in both directions.
