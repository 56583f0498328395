# TIA differential phase margin

The first amplifier gave 40 degrees of differential phase margin at a 15 MHz crossover in tia_stb at tt. Most of the lag came from the feedback factor, not the amplifier: the 1 pF of source capacitance against R_F puts a pole near 5 MHz in the feedback factor, and C_F (0.4 pF) only returns a zero near 20 MHz, so the feedback network alone lost about 35 degrees at the crossover.

C_F was raised to 0.62 pF, which moves the zero to about 13 MHz and still costs under 0.6 dB at 5 MHz, and the Miller nulling resistor was raised to about 6 kohm so that its left-half-plane zero adds lead near the crossover. The differential margin is now 55 degrees or more at tt, ss_cold and ff_hot and at both ends of the vcm range.
