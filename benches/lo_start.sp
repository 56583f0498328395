* ----------------------------------------------------------------------------
* lo_start.sp    ring start-up, phase spacing and common mode
* ----------------------------------------------------------------------------

* a code near the channel at each corner, chosen by the corner's supply
.param code={vdd < 1.7 ? 5 : (vdd > 1.9 ? 0 : 2)} vfine=0.5
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}

* supply settled, enable at 2 ns with a 100 ps edge
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_s en 1k
vctl vctrl_s 0 {vfine*vdd}
rctl vctrl_s vctrl 10k
vc0 c0_s 0 {b0*vdd}
vc1 c1_s 0 {b1*vdd}
vc2 c2_s 0 {b2*vdd}
vc3 c3_s 0 {b3*vdd}
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k

xdut vdd 0 en vctrl c0 c1 c2 c3 l1p l1n l2p l2n l3p l3n lo_vco

* gate load of the core
.include circuits/mixer_quad.spice
xq1 r1p r1n l1p l1n i1p i1n 0 mixer_quad
xq2 r2p r2n l2p l2n i2p i2n 0 mixer_quad
xq3 r3p r3n l3p l3n i3p i3n 0 mixer_quad
rr1p r1p 0 200
rr1n r1n 0 200
rr2p r2p 0 200
rr2n r2n 0 200
rr3p r3p 0 200
rr3n r3n 0 200
ri1p i1p 0 200
ri1n i1n 0 200
ri2p i2p 0 200
ri2n i2n 0 200
ri3p i3p 0 200
ri3n i3n 0 200
cw1p l1p 0 30f
cw1n l1n 0 30f
cw2p l2p 0 30f
cw2n l2n 0 30f
cw3p l3p 0 30f
cw3n l3n 0 30f

.options klu
.save v(vdd) v(l1p) v(l1n) v(l2p) v(l2n) v(l3p) v(l3n) i(vdd) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3)
.tran 5p 100n 0 10p

.control
run
let vs = v(vdd)[length(v(vdd)) - 1]
let half = vs / 2
let d1 = v(l1p) - v(l1n)
let d2 = v(l2p) - v(l2n)
let d3 = v(l3p) - v(l3n)
let cm1 = (v(l1p) + v(l1n)) / 2

* start: first full differential swing after en
let swing = 0.8 * vs
meas tran first_swing when d1=$&swing cross=1 from=2n
let start_ns = (first_swing - 2e-9) * 1e9

* phase spacing 10 ns after en, while the bias lines still settle
meas tran early_a when d1=0 rise=1 from=12n
meas tran early_b when d1=0 rise=2 from=12n
meas tran early_2 when d2=0 rise=1 from=$&early_a
meas tran early_3 when d3=0 rise=1 from=$&early_a
let early_period = early_b - early_a
let early_2_deg = 360 * (early_2 - early_a) / early_period
let early_3_deg = 360 * (early_3 - early_a) / early_period
let early_1 = early_3_deg - 120
let early_2 = early_2_deg - early_3_deg - 120
let early_3 = 240 - early_2_deg
compose early values $&early_1 $&early_2 $&early_3
let early_phase_error_deg = vecmax(abs(early))

* settled: frequency over ten periods from 60 ns
meas tran ta when d1=0 rise=1 from=60n
meas tran tb when d1=0 rise=11 from=60n
let f = 10 / (tb - ta)
let f_mhz = f / 1e6

* phase of each pair's rising differential crossing after ta; l3 leads l2
meas tran t2 when d2=0 rise=1 from=$&ta
meas tran t3 when d3=0 rise=1 from=$&ta
let spacing_13_deg = 360 * f * (t3 - ta)
let spacing_32_deg = 360 * f * (t2 - t3)
let spacing_21_deg = 360 - spacing_13_deg - spacing_32_deg

* the same at the ring nodes
let r1 = v(xdut.p1) - v(xdut.n1)
let r2 = v(xdut.p2) - v(xdut.n2)
let r3 = v(xdut.p3) - v(xdut.n3)
meas tran ra when r1=0 rise=1 from=60n
meas tran r2t when r2=0 rise=1 from=$&ra
meas tran r3t when r3=0 rise=1 from=$&ra
let ring_13_deg = 360 * f * (r3t - ra)
let ring_32_deg = 360 * f * (r2t - r3t)
let ring_21_deg = 360 - ring_13_deg - ring_32_deg

* duty at the quad gate
meas tran up when v(l1p)=$&half rise=1 from=$&ta
meas tran down when v(l1p)=$&half fall=1 from=$&up
let duty_pct = 100 * f * (down - up)

* differential and common-mode amplitude at the LO frequency, over ten periods
let wc = cos(2 * pi * f * time)
let ws = sin(2 * pi * f * time)
let dmc = d1 * wc
let dms = d1 * ws
let cmc = cm1 * wc
let cms = cm1 * ws
meas tran dm_c integ dmc from=$&ta to=$&tb
meas tran dm_s integ dms from=$&ta to=$&tb
meas tran cm_c integ cmc from=$&ta to=$&tb
meas tran cm_s integ cms from=$&ta to=$&tb
let dm_amplitude_v = 2 * f / 10 * sqrt(dm_c^2 + dm_s^2)
let cm_to_dm = sqrt(cm_c^2 + cm_s^2) / sqrt(dm_c^2 + dm_s^2)

* supply power over the same ten periods
meas tran supply avg i(vdd) from=$&ta to=$&tb
let power_mw = -supply * vs * 1e3
print start_ns early_phase_error_deg f_mhz spacing_13_deg spacing_32_deg spacing_21_deg ring_13_deg ring_32_deg ring_21_deg duty_pct dm_amplitude_v cm_to_dm power_mw
.endc
.end
