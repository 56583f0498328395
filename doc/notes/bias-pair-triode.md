# Bias pair in triode at ss_cold

With a standard pfet mirror, the degenerated low-Vt nfet of the bias cell had Vds - Vdsat = -58 mV at ss_cold
(bias.sp), because the mirror's diode took about 1 V of the 1.62 V supply. Low-Vt pfets in the mirror and the
outputs leave 0.37 V of margin there.
