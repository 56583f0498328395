code_step
* ----------------------------------------------------------------------------
* code_step.sp    TIA output after a trim code change
* ----------------------------------------------------------------------------

.param tone = 41m

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib_gm ib_tia ib_rect ib_comp bias
xrect_bias ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcomp_bias ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* start-up tone at the IF, through the balun's 200 ohm a side and the pads
* With the LO static the quads pass the pins straight to the IF, so a 5 MHz
* tone at the pins stands in for the converted tone: 41 mV a side of EMF puts
* about 30 mV differential on every passing Gm input.
vrfp rf_srcp 0 dc 0 sin(0 {tone} 5e6 0 0 0)
vrfn rf_srcn 0 dc 0 sin(0 {tone} 5e6 0 0 180)
rsrcp rf_srcp rfp 200
rsrcn rf_srcn rfn 200
cpadp rfp 0 0.3p
cpadn rfn 0 0.3p

* LO held static
* Path 2 passes straight and path 3 crossed, so their currents cancel to the
* mismatch residual as the three phases do near the null. Path 1 is open.
vl1p l1p 0 0
vl1n l1n 0 0
vl2p lo2p 0 {vdd}
vl2n lo2n 0 0
vl3p lo3p 0 0
vl3n lo3n 0 {vdd}
rl2p lo2p l2p 50
rl2n lo2n l2n 50
rl3p lo3p l3p 50
rl3n lo3n l3n 50

* trim pins through 100 ohm, 100 ps edges
* Path 2 steps 16 to 17 at 0.65 us and path 3 16 to 15 (the carry) at 2.05 us,
* at peaks of the tone, where charge shared with a switched gate is largest.
vt20 tr20 0 pwl(0 0 0.65u 0 0.6501u {vdd})
vt21 tr21 0 0
vt22 tr22 0 0
vt23 tr23 0 0
vt24 tr24 0 {vdd}
vt30 tr30 0 pwl(0 0 2.05u 0 2.0501u {vdd})
vt31 tr31 0 pwl(0 0 2.05u 0 2.0501u {vdd})
vt32 tr32 0 pwl(0 0 2.05u 0 2.0501u {vdd})
vt33 tr33 0 pwl(0 0 2.05u 0 2.0501u {vdd})
vt34 tr34 0 pwl(0 {vdd} 2.05u {vdd} 2.0501u 0)
rt20 tr20 t2_0 100
rt21 tr21 t2_1 100
rt22 tr22 t2_2 100
rt23 tr23 t2_3 100
rt24 tr24 t2_4 100
rt30 tr30 t3_0 100
rt31 tr31 t3_1 100
rt32 tr32 t3_2 100
rt33 tr33 t3_3 100
rt34 tr34 t3_4 100

* core and TIA
.include circuits/core.spice
xcore vdd 0 rfp rfn l1p l1n l2p l2n l3p l3n t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4 ib_gm sump sumn vcm core
xtia vdd 0 sump sumn vcm ib_tia ifp ifn tia
cw_sump sump 0 20f
cw_sumn sumn 0 20f
cw_vcm  vcm  0 40f
cw_ifp  ifp  0 20f
cw_ifn  ifn  0 20f

* rectifier input coupling as the load, biased from a fixed level
xload_cp ifp recp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xload_cn ifn recn sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xload_rp recp rec_bias 0 sky130_fd_pr__res_high_po w=0.35 l=67
xload_rn recn rec_bias 0 sky130_fd_pr__res_high_po w=0.35 l=67
vrec_bias rec_bias 0 0.5

.options reltol=1e-4

.control
save v(ifp) v(ifn) v(recp) v(recn) v(xcore.gate2p) v(xcore.gate2n)
* a 2 ns largest step moves the figures by under 0.5 % against 1 ns
tran 0.5n 3.4u 0 2n
linearize v(ifp) v(ifn) v(recp) v(recn) v(xcore.gate2p) v(xcore.gate2n)

* Windows are one IF period (400 samples of 0.5 ns), so the mean is the DC
* and twice the mean against sin and cos is the tone's phasor.
let period = 400
let vd = v(ifp) - v(ifn)
let vc = (v(ifp) + v(ifn)) / 2
let vr = v(recp) - v(recn)
let phase = 2 * pi * 5e6 * time

* tone at path 2's gates before any change
let i0 = 1000
let i1 = i0 + period - 1
let gin = v(xcore.gate2p)[i0,i1] - v(xcore.gate2n)[i0,i1]
let re = 2 * mean(gin * sin(phase[i0,i1]))
let im = 2 * mean(gin * cos(phase[i0,i1]))
let gate_mv = 1e3 * sqrt(re^2 + im^2)
echo "gate_mv = $&gate_mv"

* path 2 changes at sample 1300, path 3 at sample 4100
let worst_dc = 0
let worst_cm = 0
let worst_150 = 0
let worst_250 = 0
foreach start 1300 4100
  set change = carry
  if $start = 1300
    set change = lsb
  end
  let start = $start

* before the change, and settled 1.1 us after it
  let i0 = start - period
  let i1 = start - 1
  let dc_before = mean(vd[i0,i1])
  let cm_before = mean(vc[i0,i1])
  let re_before = 2 * mean(vd[i0,i1] * sin(phase[i0,i1]))
  let im_before = 2 * mean(vd[i0,i1] * cos(phase[i0,i1]))
  let i0 = start + 2200
  let i1 = i0 + period - 1
  let dc_final = mean(vd[i0,i1])
  let cm_final = mean(vc[i0,i1])
  let re_final = 2 * mean(vd[i0,i1] * sin(phase[i0,i1]))
  let im_final = 2 * mean(vd[i0,i1] * cos(phase[i0,i1]))

  let dc_step = 1e3 * (dc_final - dc_before)
  let cm_step = 1e3 * (cm_final - cm_before)
  let amp_before = 1e3 * sqrt(re_before^2 + im_before^2)
  let amp_step = 1e3 * sqrt((re_final - re_before)^2 + (im_final - im_before)^2)
  echo "dc_step_{$change}_mv = $&dc_step"
  echo "cm_step_{$change}_mv = $&cm_step"
  echo "amp_before_{$change}_mv = $&amp_before"
  echo "amp_step_{$change}_mv = $&amp_step"
  let worst_dc = max(worst_dc, abs(dc_step))
  let worst_cm = max(worst_cm, abs(cm_step))

* Settling error of the phasor over windows 150 to 450 ns after the change,
* as a fraction of the phasor's step. It bounds the amplitude's error; the
* integration starts 150 ns after the change, at the end of the settle cycles.
  foreach delay 150 250 350 450
    let i0 = start + 2 * $delay
    let i1 = i0 + period - 1
    let re = 2 * mean(vd[i0,i1] * sin(phase[i0,i1]))
    let im = 2 * mean(vd[i0,i1] * cos(phase[i0,i1]))
    let error = 1e3 * sqrt((re - re_final)^2 + (im - im_final)^2) / amp_step
    let dc_left = 1e3 * (mean(vd[i0,i1]) - dc_final)
    let rect_dc = 1e3 * mean(vr[i0,i1])
    echo "settle_{$change}_{$delay} = $&error"
    echo "dc_left_{$change}_{$delay}_mv = $&dc_left"
    echo "rect_dc_{$change}_{$delay}_mv = $&rect_dc"
    if $delay = 150
      let worst_150 = max(worst_150, error)
    end
    if $delay = 250
      let worst_250 = max(worst_250, error)
    end
  end
end

echo "dc_step_mv = $&worst_dc"
echo "cm_step_mv = $&worst_cm"
echo "settle_150 = $&worst_150"
echo "settle_250 = $&worst_250"
.endc

.end
