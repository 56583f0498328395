# Bias current spread of a ratio-only beta multiplier

The first bias cell was a beta multiplier with a 1:8 nfet pair in weak inversion. bias.sp gave 6.05 uA at tt,
4.41 uA at ss_cold and 8.15 uA at ff_hot (-27 % and +35 %), because its current follows T/R and both corners
pair the resistor and the temperature the wrong way. The pair is now one standard and one low-Vt nfet of equal
size in strong inversion, so that I.R is set mostly by their threshold difference: 4.95 uA at tt, 4.49 at
ss_cold, 5.74 at ff_hot, 5.44 and 4.59 at tt and -40 and 85 C.

The threshold difference falls with temperature, so the crossings of the corners are worse: 3.77 uA (-25 %) at
ss and 85 C and 6.75 uA (+35 %) at ff and -40 C. A 1:2 pair, which adds a rising term, flattened the
temperature at tt but gave 5.77 and 9.76 uA at ss_cold and ff_hot for 7.36 uA at tt, and was not taken.
