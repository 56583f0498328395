* ----------------------------------------------------------------------------
* lo_phase.sp    LO drive phases at the quad gates under mismatch
* ----------------------------------------------------------------------------

* channel 37 at each corner, chosen by the corner's supply: the coarse code
* that the tuning search settles on, and the vctrl that puts this load at
* 799 MHz with nominal devices
* A sample runs where its mismatch puts it, 8 to 11 MHz sigma about 799 MHz;
* moving a sample by 22 MHz moves its spacings by less than 0.05 deg.
.param code={vdd < 1.7 ? 5 : (vdd > 1.9 ? 0 : 1)}
.param vtune={vdd < 1.7 ? 1.11 : (vdd > 1.9 ? 1.457 : 1.566)}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}

* supply, en at 1 ns
vlo vdd 0 {vdd}
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_s en 100
vctl vctrl_s 0 {vtune}
rctl vctrl_s vctrl 1k
vc0 c0_s 0 {b0*vdd}
vc1 c1_s 0 {b1*vdd}
vc2 c2_s 0 {b2*vdd}
vc3 c3_s 0 {b3*vdd}
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100

xlo vdd 0 en vctrl c0 c1 c2 c3 l1p_o l1n_o l2p_o l2n_o l3p_o l3n_o lo_vco

* LO lines from the ring to the core's edge, as in harmix.spice
rw_l1p l1p_o l1p 2
rw_l1n l1n_o l1n 2
rw_l2p l2p_o l2p 2
rw_l2n l2n_o l2n 2
rw_l3p l3p_o l3p 2
rw_l3n l3n_o l3n 2
cw_l1p l1p 0 8f
cw_l1n l1n 0 8f
cw_l2p l2p 0 8f
cw_l2n l2n 0 8f
cw_l3p l3p 0 8f
cw_l3n l3n 0 8f

* LO lines across the drawn core, lumped from its extraction
* The whole core (about 350 extracted devices behind the quads) costs six
* times the CPU of this load, and per mismatch sample both read the same
* spacings within 0.06 deg at every corner.
cx_l1p l1p 0 20.4f
cx_l1n l1n 0 20.4f
cx_l2p l2p 0 20.4f
cx_l2n l2n 0 20.4f
cx_l3p l3p 0 20.4f
cx_l3n l3n 0 20.4f
cx_l1 l1p l1n 13.6f
cx_l2 l2p l2n 13.6f
cx_l3 l3p l3n 13.6f

* quads on shared RF pins, IF sides on their coupling capacitors
.include circuits/mixer_quad.spice
xq1 rfp rfn l1p l1n i1p i1n 0 mixer_quad
xq2 rfp rfn l2p l2n i2p i2n 0 mixer_quad
xq3 rfp rfn l3p l3n i3p i3n 0 mixer_quad
xcac1p i1p 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcac1n i1n 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcac2p i2p 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcac2n i2n 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcac3p i3p 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcac3n i3n 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* RF termination, pads and balun with the port at rest
xrterm_p rfp 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrterm_n rfn 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
.include benches/fixture.spice
xpads rfp rfn rf_pads
xbalun port rfp rfn balun
rport port 0 50

* the post measures from 80 ns, when the spacings have settled from the
* start to within 0.05 deg (ff_hot, the slowest corner), over the next 15 ns
* (about 12 LO periods)
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(l1p) v(l1n) v(l2p) v(l2n) v(l3p) v(l3n) i(vlo)
tran 10p 95n 0 20p
wrdata lophase v(l1p) v(l1n) v(l2p) v(l2n) v(l3p) v(l3n) i(vlo)
.endc
.end
