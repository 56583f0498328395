# LO code steps uneven at ss and ff

With coarse legs weighted by nf (0.45 um fingers, 1 to 8 fingers), lo_range at ss_cold and ff_hot showed the
fine range at 1.16 to 2.2 code steps, alternating between odd and even codes, while tt was even. The kit scales
the corner shift of Vt with the instance's total width, so legs of different width moved differently at ss and
ff. Every unit of the reference and of the legs is now its own instance of the same size (W 1 L 2), which also
gives each unit its own mismatch draw; the fine range is then 1.7 to 2.0 steps at every corner.
