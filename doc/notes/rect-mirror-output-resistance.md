# Rectifier mirror output resistance

With the commutator held still (no signal) the integrator still fell by about 50 mV in 200 ns at tt. The mirror that returns the smaller pair current to the integrator had 0.55 V across its diode but only 0.3 V across its output at the reset level. Its output resistance, about 2 Mohm, turned that difference into a 0.15 uA error.

The mirror is now a low-voltage cascode mirror. A 75 kohm resistor sets 0.15 V across the mirror devices, and the devices are W 8, L 1, so their saturation voltage stays below that. The zero-signal drop is now about 9 mV, most of it the switch charge at the int edges, and it is the same in every reading.
