* ----------------------------------------------------------------------------
* bias.spice    beta-multiplier current reference, four 5 uA outputs
* ----------------------------------------------------------------------------

.subckt bias vdd vss ib_gm ib_tia ib_rect ib_comp

* pfet mirror
* low-Vt pfets: a standard diode takes about 1 V at ss_cold and leaves the pair in triode
xp_d pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_m nd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet pair
* One standard and one low-Vt nfet of equal size in strong inversion: I.R is set
* mostly by their threshold difference, which holds the current within -10 and
* +16 % at ss_cold and ff_hot, where a ratio-only pair (T/R) moved by -27 and +35 %.
xn_d nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn_m0 pb nd ns vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* R about 19 kohm for 5 uA at tt
xr ns vss vss sky130_fd_pr__res_high_po w=0.69 l=40

* start-up
* With no current nd is low, su is pulled up by the long pfet and the kick nfet
* pulls pb down; once nd is up, su falls and the kick is off.
xsu_p su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_n su nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_k pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, 1:1 copies of the diode, L 2u for output resistance
xo_gm ib_gm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_tia ib_tia pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_rect ib_rect pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_comp ib_comp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
