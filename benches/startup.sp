startup: block currents and ring after supply ramps

* ----------------------------------------------------------------------------
* startup.sp    block currents and ring after supply ramps
* ----------------------------------------------------------------------------

.param tramp = 1u
.param ten0  = 0
.param ten1  = 1u

* supply ramp, one ammeter a block
vsup  vsup 0 pwl(0 0 {tramp} {vdd})
vmlo  vsup vdd_lo   0
vmcor vsup vdd_core 0
vmtia vsup vdd_tia  0
vmrec vsup vdd_rect 0
vmcmp vsup vdd_comp 0
vmbia vsup vdd_bias 0

* pins: en with the supply (first run) or held low, mid code and control,
* trims at mid, detector idle with the integrator dumped
ven   en_s 0 pwl(0 0 {ten0} 0 {ten1} {vdd})
ren   en_s en 100
rctl  vsup vctrl 20k
rctg  vctrl 0 20k
rc0   0 c0 100
rc1   0 c1 100
rc2   0 c2 100
rc3   vsup c3 100
rt24  vsup t2_4 100
rt34  vsup t3_4 100
rdump vsup dump 100

* RF pins behind the balun's 200 ohm a side
rsp   rfp 0 200
rsn   rfn 0 200

* the blocks, wired as in the top level
xlo   vdd_lo 0 en vctrl c0 c1 c2 c3 l1p l1n l2p l2n l3p l3n lo_vco
cw1   l1p 0 30f
cw2   l1n 0 30f
cw3   l2p 0 30f
cw4   l2n 0 30f
cw5   l3p 0 30f
cw6   l3n 0 30f
xcore vdd_core 0 rfp rfn l1p l1n l2p l2n l3p l3n 0 0 0 0 t2_4 0 0 0 0 t3_4 ib_gm sump sumn vcm core
xtia  vdd_tia 0 sump sumn vcm ib_tia ifp ifn tia
xrect vdd_rect 0 ifp ifn ib_rect 0 dump 0 0 ha hb rect
xcomp vdd_comp 0 ha hb ib_comp 0 0 q comp
xbias vdd_bias 0 ib_gm ib_tia ib_rect ib_comp bias

* measuring only: smoothed block currents, and the mean squares of the ring's
* differential and common-mode voltages (squares, not abs(), which would put a
* corner in the equations at every LO edge)
bilo  ilo  0 v = i(vmlo) * 1k
bicor icor 0 v = i(vmcor) * 1k
bitia itia 0 v = i(vmtia) * 1k
birec irec 0 v = i(vmrec) * 1k
bibia ibia 0 v = i(vmbia) * 1k
bdm   dm   0 v = (v(l1p) - v(l1n)) * (v(l1p) - v(l1n))
bcm   cm   0 v = (v(l1p) + v(l1n) - v(vsup)) * (v(l1p) + v(l1n) - v(vsup))
.subckt smooth in out
r1 in  mid 1k
c1 mid 0   20p
r2 mid out 1k
c2 out 0   20p
.ends smooth
xs1 ilo  silo  smooth
xs2 icor sicor smooth
xs3 itia sitia smooth
xs4 irec sirec smooth
xs5 ibia sibia smooth
xs6 dm   sdm   smooth
xs7 cm   scm   smooth

.options klu
.control
set wr_singlescale
set wr_vecnames

* fast ramp with en following the supply: the ring starts while the supply
* rises, the hardest case for its start circuit
save v(vsup) v(silo) v(sdm) v(scm)
tran 1n 1.8u 0 1n uic
linearize
wrdata startup_ring.txt v(vsup) v(silo) v(sdm) v(scm)
destroy all

* the blocks after a fast and a slow ramp, with the ring held off, which keeps
* these runs short; the TIA is the slowest block, at about 1.8 us after the
* ramp at tt and still rising 2.5 us after it at ss_cold, so the fast run lasts
* 8 us; the last 0.5 us give the final values
alterparam ten0 = 100u
alterparam ten1 = 100.1u
reset
save v(vsup) v(sicor) v(sitia) v(sirec) v(sibia)
tran 2n 8u 0 2n uic
linearize
wrdata startup_fast.txt v(vsup) v(sicor) v(sitia) v(sirec) v(sibia)
destroy all
alterparam tramp = 50u
reset
save v(vsup) v(sicor) v(sitia) v(sirec) v(sibia)
tran 5n 51u 0 5n uic
linearize
wrdata startup_slow.txt v(vsup) v(sicor) v(sitia) v(sirec) v(sibia)
.endc
.end
