* ----------------------------------------------------------------------------
* lo_range.sp    LO coverage of the band by the coarse codes
* ----------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 fine=0 sweep=0
.csparam sweep={sweep}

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
let leg0 = abs(@m.xdut.xleg0_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg0_m.msky130_fd_pr__nfet_01v8[vdsat])
let leg1 = abs(@m.xdut.xleg1_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg1_m.msky130_fd_pr__nfet_01v8[vdsat])
let leg2 = abs(@m.xdut.xleg2_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg2_m.msky130_fd_pr__nfet_01v8[vdsat])
let leg3 = abs(@m.xdut.xleg3_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xleg3_m.msky130_fd_pr__nfet_01v8[vdsat])
let base = abs(@m.xdut.xbase_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbase_m.msky130_fd_pr__nfet_01v8[vdsat])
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
tran 10p 15n 0 20p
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
tran 10p 20n 0 20p
wrdata lomargins_channel v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xh3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xf3.msky130_fd_pr__nfet_01v8[vdsat]
destroy all
delete all
save v(l1p) v(l1n) i(vdd)

* coarse codes around the band
* A code runs from its bottom (vctrl 0) to its top (vctrl vdd), and both rise
* with code. The search starts at the code that the tuning search starts from
* and adds the code below while the band's lower edge is open, or the code
* above while its upper edge is open. It stops when the codes run cover the
* band, or when a gap inside the band is shown: the code below tops out under
* the lowest bottom so far, or the code above starts over the highest top, and
* then no other code can reach into the gap. Guards of 2 MHz keep the post
* script's own reading of a run from opening an edge or closing a gap.
* sweep = 1 runs every code.
* Each run measures 16 periods after the ring's bias has settled from en, sized
* from the run before it: vctrl 0 after vdd slows a code by up to 1.9:1 (ss),
* and a code step down by up to 1.4:1. A run whose period still moves by more
* than 0.03 % from its first 8 periods to the next 8 is run again, settling
* longer by what a 15 ns time constant needs to bring the move to 0.01 %, and
* every later run keeps the longer wait.
let low = 796e6
let high = 828e6
let inner_low = 800e6
let inner_high = 824e6
let gap = 0
let settle = 56e-9
let f = 800e6
let slowing = 0.7
if $supply < 1.7
  let k = 4
else
  if $supply < 1.9
    let k = 1
  else
    let k = 0
  end
end
let fine = 1
let lowest = k
let highest = k
let f_bottom = 0
let f_top = 0
let stage = 0
let next = 0
let done = 0
let retry = 0
let drift = 0
let settle_ns = 0
let tstop = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
if sweep > 0
  let k = 0
  let stage = 9
end
while done = 0
  let b0 = k - 2 * floor(k / 2)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  alterparam fine = $&fine
  reset
  let tstop = settle + 18 / (slowing * f)
  tran 10p $&tstop 0 20p
  meas tran edge_first when v(l1p)=v(l1n) rise=1 from=$&settle
  meas tran edge_mid when v(l1p)=v(l1n) rise=9 from=$&settle
  meas tran edge_last when v(l1p)=v(l1n) rise=17 from=$&settle
  let drift = (edge_last - edge_mid) / (edge_mid - edge_first) - 1
  if abs(drift) > 3e-4
    let settle = settle + 15e-9 * ln(abs(drift) / 1e-4)
    let retry = 1
    if settle > 300e-9
      echo lo_range: the ring does not settle at code $&k
      let done = 1
    end
  else
    let retry = 0
    let f = 16 / (edge_last - edge_first)
    let settle_ns = settle * 1e9
    set code = $&k
    set end = $&fine
    set wait = $&settle_ns
    wrdata lo_c{$code}_f{$end}_s{$wait} v(l1p) v(l1n) i(vdd)
  end
  destroy all

  * stage 0: top of the first code; 1: its bottom; 2: top of the code below;
  * 3: its bottom; 4: bottom of the code above; 5: its top; 9: every code
  if retry = 0
    let next = 6
    let slowing = 0.7
    if stage = 9
      let next = 9
      if fine = 1
        let fine = 0
        let slowing = 0.45
      else
        let k = k + 1
        let fine = 1
        let slowing = 1
        if k > 15
          let done = 1
        end
      end
    end
    if stage = 0
      let f_top = f
      let fine = 0
      let slowing = 0.45
      let next = 1
    end
    if stage = 1
      let f_bottom = f
    end
    if stage = 2
      let gap = (f lt f_bottom) * (f lt inner_high)
      if gap > 0
        let done = 1
        let next = 7
      else
        let fine = 0
        let slowing = 0.45
        let next = 3
      end
    end
    if stage = 3
      let lowest = k
      let f_bottom = f
    end
    if stage = 4
      let gap = (f gt f_top) * (f gt inner_low)
      if gap > 0
        let done = 1
        let next = 7
      else
        let fine = 1
        let slowing = 1
        let next = 5
      end
    end
    if stage = 5
      let highest = k
      let f_top = f
    end

    * with both ends of every code so far: open the lower edge, then the upper
    if next = 6
      if f_bottom > low
        if lowest = 0
          let done = 1
        else
          let k = lowest - 1
          let fine = 1
          let next = 2
        end
      else
        if f_top < high
          if highest = 15
            let done = 1
          else
            let k = highest + 1
            let fine = 0
            let slowing = 0.45
            let next = 4
          end
        else
          let done = 1
        end
      end
    end
    let stage = next
  end
end
.endc
.end
