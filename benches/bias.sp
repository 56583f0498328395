* ----------------------------------------------------------------------------
* bias.sp    bias reference: output currents, power, margins and start-up
* ----------------------------------------------------------------------------

.param tramp=1u

* supply ramp from zero: start-up from the zero-current state
vdd vdd 0 pwl(0 0 {tramp} {vdd})

xdut vdd 0 gm tia rect comp bias

* consumers: a diode-connected nfet each, behind a sense source
vgm gm gm_load 0
vtia tia tia_load 0
vrect rect rect_load 0
vcomp comp comp_load 0
xgm gm_load gm_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtia tia_load tia_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrect rect_load rect_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp comp_load comp_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgm gm_load 0 200f
ctia tia_load 0 200f
crect rect_load 0 200f
ccomp comp_load 0 200f

.control
save v(vdd) v(gm) i(vdd) i(vgm) i(vtia) i(vrect) i(vcomp)
save @m.xdut.xo_gm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xo_gm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xp_m.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xp_m.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xn_m0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xn_m0.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* 1 us ramp; its end is the operating point, because a failed operating point
* would silently have started from the zero state
tran 5n 20u 0 20n
let n = length(time) - 1
let ib_gm_ua = i(vgm)[$&n] * 1e6
let ib_tia_ua = i(vtia)[$&n] * 1e6
let ib_rect_ua = i(vrect)[$&n] * 1e6
let ib_comp_ua = i(vcomp)[$&n] * 1e6
let bias_power_mw = -i(vdd)[$&n] * v(vdd)[$&n] * 1e3
let pin_gm_v = v(gm)[$&n]
print ib_gm_ua ib_tia_ua ib_rect_ua ib_comp_ua bias_power_mw pin_gm_v
let margin_output = abs(@m.xdut.xo_gm.msky130_fd_pr__pfet_01v8_lvt[vds][$&n]) - abs(@m.xdut.xo_gm.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&n])
let margin_mirror = abs(@m.xdut.xp_m.msky130_fd_pr__pfet_01v8_lvt[vds][$&n]) - abs(@m.xdut.xp_m.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&n])
let margin_pair = abs(@m.xdut.xn_m0.msky130_fd_pr__nfet_01v8_lvt[vds][$&n]) - abs(@m.xdut.xn_m0.msky130_fd_pr__nfet_01v8_lvt[vdsat][$&n])
print margin_output margin_mirror margin_pair
let final = i(vgm)[$&n]
let outside = abs(i(vgm) - final) gt 0.05 * final
let settle_1us_ramp_us = (vecmax(time * outside) - 1e-6) * 1e6
if settle_1us_ramp_us < 0
  let settle_1us_ramp_us = 0
end
print settle_1us_ramp_us
set first_settle = "$&settle_1us_ramp_us"
destroy all

* 50 us ramp
alterparam tramp = 50u
reset
tran 25n 70u 0 100n
let n = length(time) - 1
let final = i(vgm)[$&n]
let outside = abs(i(vgm) - final) gt 0.05 * final
let settle_50us_ramp_us = (vecmax(time * outside) - 50e-6) * 1e6
if settle_50us_ramp_us < 0
  let settle_50us_ramp_us = 0
end
let ib_gm_50us_ramp_ua = final * 1e6
print settle_50us_ramp_us ib_gm_50us_ramp_ua
let settle_us = $first_settle
if settle_50us_ramp_us > settle_us
  let settle_us = settle_50us_ramp_us
end
print settle_us
.endc
.end
