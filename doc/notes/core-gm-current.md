# Core: 2 mS a side is not reachable at 80 uA a path

In weak inversion the kit's lvt devices reach gm/Id of about 24 /V (nfet_01v8_lvt, L 0.25 um) and about 17 /V (pfet_01v8_lvt, L 0.35 um) at a usable density of 0.1 uA/um; the pfet stays below 20 /V above 0.03 uA/um. A side carries half the path current through one nfet and one pfet, so 2 mS a side needs about 48 uA a side, 96 uA a path. At 80 uA a path the same devices give about 1.7 mS.

The segments are sized for 1 uA a unit at the mirror ratio, which comes to about 104 uA a path at mid code at tt (gm 2.25 mS, core 0.61 mW). With the 5 uA of ib_gm held constant, gm falls with temperature as Id/(n kT/q): 2.02 mS at tt and 85 C, 1.95 mS at ss and 85 C, 2.09 mS at ff_hot. A bias current that rises with absolute temperature would hold it.
