* ----------------------------------------------------------------------------
* harmix.spice    whole front end with estimated wire loads
* ----------------------------------------------------------------------------

.subckt harmix vdd vss rfp rfn en vctrl c0 c1 c2 c3
+ t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ int dump hold_a hold_b az cmp_clk q ifp ifn

* ring LO
xlo    vdd vss en vctrl c0 c1 c2 c3 l1p_o l1n_o l2p_o l2n_o l3p_o l3n_o lo_vco

* LO lines from the ring to the drawn cell's edge, about 40 um of metal 2
* each; the lines across the cell are in its extraction
rw_l1p l1p_o l1p 2
rw_l1n l1n_o l1n 2
rw_l2p l2p_o l2p 2
rw_l2n l2n_o l2n 2
rw_l3p l3p_o l3p 2
rw_l3n l3n_o l3n 2
cw_l1p l1p vss 8f
cw_l1n l1n vss 8f
cw_l2p l2p vss 8f
cw_l2n l2n vss 8f
cw_l3p l3p vss 8f
cw_l3n l3n vss 8f

* quads, transconductors and their bias; trim 1 is tied to mid inside
xcore  vdd vss rfp rfn l1p l1n l2p l2n l3p l3n
+      t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+      ib_gm sump sumn vcm core

* IF chain
xtia   vdd vss sump sumn vcm ib_tia ifp ifn tia
xrect  vdd vss ifp ifn ib_rect int dump hold_a hold_b ha hb rect
xcomp  vdd vss ha hb ib_comp az cmp_clk q comp

* reference
xbias  vdd vss ib_gm ib_tia ib_rect ib_comp bias

* IF and reference wiring; the sum lines from the drawn cell's edge
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_vcm  vcm  vss 40f
cw_ifp  ifp  vss 20f
cw_ifn  ifn  vss 20f
cw_ha   ha   vss 10f
cw_hb   hb   vss 10f
cw_bgm  ib_gm   vss 40f
cw_btia ib_tia  vss 40f
cw_brec ib_rect vss 40f
cw_bcmp ib_comp vss 40f

* supply decoupling, two 70 x 70 um MIM plates (about 20 pF) beside the ring
xdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends harmix
