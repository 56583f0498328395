* ----------------------------------------------------------------------------
* lo_range.sp    ring frequency at every coarse code and both vctrl ends
* ----------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 fine=0

* supply and controls
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_s en 1k
vctl vctrl_s 0 {fine*vdd}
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

* gate load of the core: three quads, 200 ohm ports, 30 fF of wire a line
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

.control
set wr_singlescale
set wr_vecnames

* bias margins at the top code
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam fine = 1
reset
op
let leg0 = abs(@m.xdut.xleg0_m0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg0_m0.msky130_fd_pr__nfet_01v8[vdsat])
let leg1 = abs(@m.xdut.xleg1_m0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg1_m0.msky130_fd_pr__nfet_01v8[vdsat])
let leg2 = abs(@m.xdut.xleg2_m0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg2_m0.msky130_fd_pr__nfet_01v8[vdsat])
let leg3 = abs(@m.xdut.xleg3_m0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg3_m0.msky130_fd_pr__nfet_01v8[vdsat])
let base = abs(@m.xdut.xbase_m0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbase_m0.msky130_fd_pr__nfet_01v8[vdsat])
compose legs values $&base $&leg0 $&leg1 $&leg2 $&leg3
let margin_leg = vecmin(legs)
let margin_fine_leg = abs(@m.xdut.xfine_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfine_m.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror = abs(@m.xdut.xbn_m.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbn_m.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print margin_leg margin_fine_leg margin_mirror
let supply = v(vdd)
set supply = "$&supply"
destroy all

* starving legs during the edges, at the top code and at a code near the channel
* chosen by the corner's supply: the post script takes each header at its
* stage's rising mid-swing and each footer at the falling one
save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3)
save @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 15n 0 10p
wrdata lomargins_top v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vdsat]
destroy all
if $supply < 1.7
  alterparam b0 = 1
  alterparam b1 = 0
  alterparam b2 = 1
  alterparam b3 = 0
else
  alterparam b0 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  if $supply < 1.9
    alterparam b1 = 1
  else
    alterparam b1 = 0
  end
end
alterparam fine = 0.5
reset
tran 5p 20n 0 10p
wrdata lomargins_channel v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vdsat]
destroy all
delete all
save v(l1p) v(l1n) i(vdd)

* codes 15 down to 0, vctrl at vdd and at 0. Each run is sized from the one
* before it: 50 ns for the ring's bias lines to settle after en (their time
* constant is about 12 ns) plus 12 periods of that run, slowed by 0.45 after a
* run at vctrl = vdd (a code's vctrl range spans up to 1.9:1 at ss) and by 0.9
* after a run at vctrl = 0 (adjacent codes overlap).
let tstop = 65e-9
foreach b3 1 0
  foreach b2 1 0
    foreach b1 1 0
      foreach b0 1 0
        foreach f 1 0
          alterparam b0 = $b0
          alterparam b1 = $b1
          alterparam b2 = $b2
          alterparam b3 = $b3
          alterparam fine = $f
          reset
          tran 5p $&tstop 0 10p
          wrdata lo$b3$b2$b1$b0$f v(l1p) v(l1n) i(vdd)
          let high = v(l1p) gt v(l1n)
          let last = length(high) - 1
          let before = last - 1
          let edges = mean(abs(high[1,$&last] - high[0,$&before])) * last
          let slowing = 0.9 - 0.45 * $f
          let tstop = 50e-9 + 12 / slowing / (edges / 2 / tstop)
          destroy all
        end
      end
    end
  end
end
.endc
.end
