startup: block currents after supply ramps, ring held off

* ----------------------------------------------------------------------------
* startup.sp    block currents after supply ramps
* ----------------------------------------------------------------------------

.param tramp = 1u

* supply ramp, one ammeter a block
vsup  vsup 0 pwl(0 0 {tramp} {vdd})
vmlo  vsup vdd_lo   0
vmcor vsup vdd_core 0
vmtia vsup vdd_tia  0
vmrec vsup vdd_rect 0
vmcmp vsup vdd_comp 0
vmbia vsup vdd_bias 0

* pins: en held low, mid code and control, trims at mid, detector idle with
* the integrator dumped
ren   0 en 100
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
.include circuits/core.spice
xcore vdd_core 0 rfp rfn l1p l1n l2p l2n l3p l3n 0 0 0 0 t2_4 0 0 0 0 t3_4 ib_gm sump sumn vcm core
xtia  vdd_tia 0 sump sumn vcm ib_tia ifp ifn tia
xrect vdd_rect 0 ifp ifn ib_rect 0 dump 0 0 ha hb rect
xcomp vdd_comp 0 ha hb ib_comp 0 0 q comp
xbias vdd_bias 0 ib_gm ib_tia ib_rect ib_comp bias

* measuring only: smoothed block currents
bicor icor 0 v = i(vmcor) * 1k
bitia itia 0 v = i(vmtia) * 1k
birec irec 0 v = i(vmrec) * 1k
bibia ibia 0 v = i(vmbia) * 1k
.subckt smooth in out
r1 in  mid 1k
c1 mid 0   20p
r2 mid out 1k
c2 out 0   20p
.ends smooth
xs2 icor sicor smooth
xs3 itia sitia smooth
xs4 irec sirec smooth
xs5 ibia sibia smooth

* Sparse 1.3, not KLU: with the ring held off at ff_hot, KLU's factors left
* Newton at some 26 iterations a step and the run did not end in 40 minutes
* (doc/notes/startup-ring-held-ff.md)
.options sparse
.control
set wr_singlescale
set wr_vecnames

* The ring is held off, which keeps these runs short. The TIA is the slowest
* block, at 3.6 us after the ramp at ss_cold, so the fast run lasts 8 us; the
* last 0.5 us give the final values.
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
