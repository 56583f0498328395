* ----------------------------------------------------------------------------
* core_conv.sp    core conversion of the third harmonic and fundamental
* ----------------------------------------------------------------------------

.param flo = 799e6
.param tlo = {1 / flo}
.param tedge = 50p

* supply and bias
vsup vdd 0 {vdd}
iib 0 ib_gm 5u

* RF from the balun, 200 ohm a side, pads; the tone is placed per run
vrfp rf_srcp 0 dc 0 sin(0 10m {3 * flo + 5e6} 0 0 0)
vrfn rf_srcn 0 dc 0 sin(0 10m {3 * flo + 5e6} 0 0 180)
rsrcp rf_srcp rfp 200
rsrcn rf_srcn rfn 200
cpadp rfp 0 0.3p
cpadn rfn 0 0.3p

* LO, six phases at 0, 180, 120, 300, 240 and 60 degrees
vl1p lo1p 0 pulse(0 {vdd} {0 * tlo / 6} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vl1n lo1n 0 pulse(0 {vdd} {3 * tlo / 6} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vl2p lo2p 0 pulse(0 {vdd} {2 * tlo / 6} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vl2n lo2n 0 pulse(0 {vdd} {5 * tlo / 6} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vl3p lo3p 0 pulse(0 {vdd} {4 * tlo / 6} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vl3n lo3n 0 pulse(0 {vdd} {1 * tlo / 6} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
rl1p lo1p l1p 50
rl1n lo1n l1n 50
rl2p lo2p l2p 50
rl2n lo2n l2n 50
rl3p lo3p l3p 50
rl3n lo3n l3n 50
cw1p l1p 0 30f
cw1n l1n 0 30f
cw2p l2p 0 30f
cw2n l2n 0 30f
cw3p l3p 0 30f
cw3n l3n 0 30f

* trim pins at mid code 10000 through the buffers' output resistance
vtlow trim_low 0 0
vthigh trim_high 0 {vdd}
rt20 trim_low t2_0 1k
rt21 trim_low t2_1 1k
rt22 trim_low t2_2 1k
rt23 trim_low t2_3 1k
rt24 trim_high t2_4 1k
rt30 trim_low t3_0 1k
rt31 trim_low t3_1 1k
rt32 trim_low t3_2 1k
rt33 trim_low t3_3 1k
rt34 trim_high t3_4 1k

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

.options klu
.control
save i(vop) i(von) v(rfp) v(rfn) v(vdd) i(vsup)
save v(xdut.gate1p) v(xdut.gate1n) v(xdut.gate2p) v(xdut.gate2n) v(xdut.gate3p) v(xdut.gate3n)
let f_lo = 799e6
let f_if = 5e6
let t_start = 200n
let t_stop = 400n
set window = "from = $&t_start to = $&t_stop"
set lo = "$&f_lo"
set intermediate = "$&f_if"
set span = "200n"

foreach harmonic 3 1
  let f_rf = $harmonic * $lo + $intermediate
  set radio = "$&f_rf"
  alter @vrfp[sin] = [ 0 10m $radio 0 0 0 ]
  alter @vrfn[sin] = [ 0 10m $radio 0 0 180 ]
  tran 2p 400n 0 10p
  linearize

* IF current and pin voltage phasors over whole periods
  let iif = i(vop) - i(von)
  let vpin = v(rfp) - v(rfn)
  let c_if = cos(2 * pi * $intermediate * time)
  let s_if = sin(2 * pi * $intermediate * time)
  let c_rf = cos(2 * pi * $radio * time)
  let s_rf = sin(2 * pi * $radio * time)
  let x = iif * c_if
  meas tran i_re integ x $window
  let x = iif * s_if
  meas tran i_im integ x $window
  let x = vpin * c_rf
  meas tran v_re integ x $window
  let x = vpin * s_rf
  meas tran v_im integ x $window
  let if_amp = 2 / $span * sqrt(i_re^2 + i_im^2)
  let pin_amp = 2 / $span * sqrt(v_re^2 + v_im^2)
  let conv = if_amp / pin_amp * 1e3
  echo "if_per_pin_h{$harmonic}_ms = $&conv"
  set conv_{$harmonic} = "$&conv"
  set pin = "$&pin_amp"

* gate phasors of the three paths
  foreach path 1 2 3
    let g = v(xdut.gate{$path}p) - v(xdut.gate{$path}n)
    let x = g * c_if
    meas tran g_re integ x $window
    let x = g * s_if
    meas tran g_im integ x $window
    let gain = 2 / $span * sqrt(g_re^2 + g_im^2) / $pin
    let phase = 180 / pi * ph(g_re + j(g_im))
    echo "gate_per_pin_h{$harmonic}_path{$path} = $&gain"
    echo "gate_phase_h{$harmonic}_path{$path}_deg = $&phase"
  end
  let power = -mean(i(vsup)) * mean(v(vdd)) * 1e3
  echo "core_power_lo_h{$harmonic}_mw = $&power"
end

let rejection = 20 * log10($conv_3 / $conv_1)
echo "rejection_db = $&rejection"
.endc

.end
