# Core: slow start-up through the gate-bias resistors

The core_startup deck (1 us supply ramp, ib_gm ramped with it, TIA stand-in) first took 7.3 us at tt and 10.6 us at ss_cold for the supply current and the common-mode current into the TIA to settle within 5 %. The Gm gates charge to vcm through 1.3 Mohm and about 5 pF (6.5 us); while they are low the nfet inverters are off and the header current flows into the TIA, and the common-mode integrator winds up.

A power-up pulse (RC of 1.3 Mohm and 4 pF into an inverter) now closes a small nfet_01v8_lvt switch from each gate to vcm for about 2.5 us after the ramp. Two more changes were needed at ss_cold: the replica resistors were cut to 57 um (about 8 uA) so that vcm can charge the gates during the pulse, and the header reference was doubled to 10 uA so that vbp slews the header gates in about 1 us. A standard nfet switch was too weak at ss_cold (gate 1.62 V, source near 0.8 V). The settling time after the ramp is now 0.9 us at tt and ss_cold and 1.3 us at ff_hot; with a 50 us ramp the core has settled before the ramp ends.
