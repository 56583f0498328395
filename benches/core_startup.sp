* ----------------------------------------------------------------------------
* core_startup.sp    core bias and common-mode loop after a supply ramp
* ----------------------------------------------------------------------------

.param tramp = 1u

* supply and bias ramp together from zero
vsup vdd 0 pwl(0 0 {tramp} {vdd})
iib 0 ib_gm pwl(0 0 {tramp} 5u)

* RF idle, 200 ohm a side, pads
rsrcp rfp 0 200
rsrcn rfn 0 200
cpadp rfp 0 0.3p
cpadn rfn 0 0.3p

* LO held static, path 1 passing
rl1p vdd l1p 50
rl1n 0 l1n 50
rl2p 0 l2p 50
rl2n 0 l2n 50
rl3p 0 l3p 50
rl3n 0 l3n 50

* trim pins at mid code 10000
rt20 0 t2_0 1k
rt21 0 t2_1 1k
rt22 0 t2_2 1k
rt23 0 t2_3 1k
rt24 vdd t2_4 1k
rt30 0 t3_0 1k
rt31 0 t3_1 1k
rt32 0 t3_2 1k
rt33 0 t3_3 1k
rt34 vdd t3_4 1k

.include circuits/core.spice
xdut vdd 0 rfp rfn l1p l1n l2p l2n l3p l3n t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4 ib_gm outp outn vcm core

* TIA stand-in: inputs held at vcm differentially, common mode through R_F
vop outp hold_p 0
von outn hold_n 0
evcm vcm_copy 0 vcm 0 1
ehold_p hold_p vcm_copy cm_fb 0 1
ehold_n hold_n vcm_copy cm_fb 0 1
fcm_p 0 cm_fb vop 0.5
fcm_n 0 cm_fb von 0.5
rcm cm_fb 0 20k
ccm cm_fb 0 0.5p

.tran 1n {tramp + 12u} 0 5n uic
.options klu
.control
save i(vsup) i(vop) i(von) v(vdd)
run

* settled when the supply current error and the common-mode current into the
* TIA stay within 5 % of the final supply current together, counted from the
* end of the ramp
let idd = -i(vsup)
let final = idd[length(idd) - 1]
let supply_error = abs(idd - final) / final
let icm = i(vop) + i(von)
let cm_error = abs(icm) / final
let vfinal = v(vdd)[length(idd) - 1]
meas tran ramp_end when v(vdd) = $&vfinal cross = 1
let error = supply_error + cm_error
meas tran settle when error = 0.05 cross = last
let settle_us = (settle - ramp_end) * 1e6
echo "core_settle_us = $&settle_us"
let cm_final_ua = icm[length(icm) - 1] * 1e6
echo "cm_current_final_ua = $&cm_final_ua"
.endc

.end
