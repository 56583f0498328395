* ----------------------------------------------------------------------------
* noise.sp    DSB noise figure estimate of the IF chain
* ----------------------------------------------------------------------------

* The noise is an estimate from .noise, since ngspice has no periodic noise
* analysis: the LO is held in one of its six states (quads 1 and 3 passing
* straight, quad 2 crossed), every switch sits at its on-resistance or off,
* and the chain's own noise at the IF is referred to the source through the
* pin divider D and the conversion gain G_c of a 50 % LO at the third
* harmonic, 2/pi of the static gain for three equal paths. The source is the
* balun's 200 ohm a side, noiseless here; its noise enters through both
* sidebands. The termination's noise is counted at the static gain.
*   F = 1 + N_chain / (2 * 4kT0 * 400 ohm * D^2 * G_c^2),  T0 = 290 K
* An ideal LO's 2/pi is above the chain's measured conversion (about 2.6 dB
* at tt), so the estimate reads low by up to that much.

vsup vdd 0 {vdd}

* pins behind the balun, driven in antiphase for the static gain
vsp rfsp 0 dc 0 ac 0.5
vsn rfsn 0 dc 0 ac 0.5 180
rsp rfsp rfp 200 noisy=0
rsn rfsn rfn 200 noisy=0
cpadp rfp 0 0.3p
cpadn rfn 0 0.3p

* LO state 1, 0, 1 on paths 1, 2, 3, through the buffers' output resistance
vl1p lo1p 0 {vdd}
vl1n lo1n 0 0
vl2p lo2p 0 0
vl2n lo2n 0 {vdd}
vl3p lo3p 0 {vdd}
vl3n lo3n 0 0
rl1p lo1p l1p 100 noisy=0
rl1n lo1n l1n 100 noisy=0
rl2p lo2p l2p 100 noisy=0
rl2n lo2n l2n 100 noisy=0
rl3p lo3p l3p 100 noisy=0
rl3n lo3n l3n 100 noisy=0

* trims at mid code 10000
vtl tlow 0 0
vth thigh 0 {vdd}

.include circuits/core.spice
xcore vdd 0 rfp rfn l1p l1n l2p l2n l3p l3n tlow tlow tlow tlow thigh
+ tlow tlow tlow tlow thigh ib_gm sump sumn vcm core
xtia  vdd 0 sump sumn vcm ib_tia ifp ifn tia
xrect vdd 0 ifp ifn ib_rect 0 thigh 0 0 ha hb rect
xcomp vdd 0 ha hb ib_comp 0 0 q comp
xbias vdd 0 ib_gm ib_tia ib_rect ib_comp bias

.control
op

* static gain, pins to IF
ac lin 1 5e6 5e6
let h_static = abs((v(ifp) - v(ifn)) / (v(rfp) - v(rfn)))
echo "gain_static = $&h_static"
let divider = abs(v(rfp) - v(rfn))
echo "pin_divider = $&divider"
let g_conv = h_static * 2 / pi
echo "gain_conversion = $&g_conv"

* output noise and the share of the gate-bias resistors
noise v(ifp, ifn) vsp lin 1 5e6 5e6 1
setplot noise1
let n_chain = onoise_spectrum * onoise_spectrum
let rgate = 0
foreach res xcore.xrgate1p xcore.xrgate1n xcore.xrgate2p xcore.xrgate2n xcore.xrgate3p xcore.xrgate3n
  foreach part rbody rhead
    let rgate = rgate + onoise_r.{$res}.{$part} * onoise_r.{$res}.{$part}
  end
end
let share = rgate / n_chain
let nv = onoise_spectrum * 1e9
echo "out_noise_nv = $&nv"
echo "rgate_share = $&share"
let nf = 10 * log10(1 + n_chain / (2 * 4 * 1.380649e-23 * 290 * 400 * ac1.divider * ac1.divider * ac1.g_conv * ac1.g_conv))
echo "nf_dsb_db = $&nf"
.endc
