# Core: nfet common-mode sense pair in triode at ff_hot

With an nfet sense pair on outp/outn and vcm, the gm bench at ff_hot put the pair's common source near 0.79 V (vcm is 1.14 V there) while the integrator node sat at 0.78 V, so the outp/outn devices were in triode. Their output conductance cut the loop gain to 29 dB and the output common-mode error rose to 11 mV.

The pair is now pfet_01v8_lvt with an nfet mirror load. With 2 um long inputs the tail had 0.006 V of Vds - Vdsat at ss_cold (vcm 0.84 V, |Vt| near 0.69 V); inputs of 40 um by 1 um bring the tail margin to 0.11 V at ss_cold and keep the loop gain at 37 to 40 dB.
