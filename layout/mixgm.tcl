# ----------------------------------------------------------------------------
# mixgm.tcl    drawn core: quads and trimmed Gm, common centroid
# ----------------------------------------------------------------------------

# Devices come from the kit's generators, one guard ring each. Rings in a row
# touch, or are joined by tap, so a row is one body net tied at its dummies.
# Metal 1 runs across the channels between rows, metal 2 drops straight from
# each terminal to its track.

set out [expr {[info exists env(MIXGM_GDS)] ? $env(MIXGM_GDS) : "build/layout/mixgm.gds"}]

# ----------------------------------------------------------------------------
# units and rules (um)
# ----------------------------------------------------------------------------

set unit_header  {8 2}
set unit_pair_p  {5 0.35}
set unit_pair_n  {5 0.26}
set unit_footer  {7.5 1.5}
set unit_switch  1
set finger_max   105

set track_pitch  0.9
set track_width  0.4
set stub_width   0.2
set channel_gap  1.2
set lane_pitch   0.9
set ring_gap     0.4

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# via from metal 1 to metal 2 centred at (x, y), with the extra overlap along y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stub {x y0 y1} {
    global stub_width
    set half [expr {$stub_width / 2}]
    rect metal2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# contact from a guard ring's local interconnect to metal 1
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------

# Place one generator device with its guard ring's lower left corner near
# (x, y) and return its terminals: the source and drain strips, the gate
# pads, the diffusion's span and the ring's outline.
set serial 0
proc device {model w l nf gates x y} {
    global serial
    incr serial
    set pfet [string match *pfet* $model]
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params topc [expr {$gates eq "up"}]
    dict set params botc [expr {$gates eq "down"}]
    set bx [expr {$x + 0.085}]
    set by [expr {$y + 0.085}]
    box [format %.3fum $bx] [format %.3fum $by] [format %.3fum $bx] [format %.3fum $by]
    magic::gencell sky130::$model d$serial {*}$params

    set pitch [expr {$l + 0.29}]
    if {$gates eq "up"} {
        set diff0 [expr {$by + 0.475}]
    } else {
        set diff0 [expr {$by + ($pfet ? 0.835 : 0.785)}]
    }
    set diff1 [expr {$diff0 + $w}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$bx + 0.57 + $k * $pitch}]
    }
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend pads [expr {$bx + 0.57 + ($k + 0.5) * $pitch}]
    }
    if {$gates eq "up"} {
        set pad0 [expr {$diff1 + ($pfet ? 0.205 : 0.16)}]
        set ring1 [expr {$diff1 + ($pfet ? 0.92 : 0.87)}]
    } else {
        set pad0 [expr {$by + ($pfet ? 0.40 : 0.395)}]
        set ring1 [expr {$diff1 + 0.56}]
    }
    set ring0 [expr {$by - 0.085}]
    set ringx1 [expr {[lindex $strips end] + 0.655}]
    return [dict create strips $strips pads $pads pad0 $pad0 diff0 $diff0 diff1 $diff1 w $w \
        x0 [expr {$bx - 0.085}] x1 $ringx1 y0 $ring0 y1 $ring1 gates $gates pfet $pfet]
}

proc ring_width {l nf} {
    expr {0.57 + $nf * ($l + 0.29) + 0.655 + 0.085}
}

# ----------------------------------------------------------------------------
# slices
# ----------------------------------------------------------------------------

# A slice is one path's segment, or half of it, with its devices stacked in
# the rows. The halves a sit left of the centre in the order main, 16, 8, 4
# and paths 1, 2, 3; the halves b mirror them, so each path's centroid is the
# cell's centre. The 2-unit and 1-unit segments are whole and sit in the
# middle, in mirrored path order.
set segments {main {42 {}} s16 {8 4} s8 {4 3} s4 {2 2} s2 {2 1} s1 {1 0}}
set left {}
foreach segment {main s16 s8 s4} {
    foreach path {1 2 3} {
        lappend left [list $path $segment a]
    }
}
set right {}
foreach slice [lreverse $left] {
    lappend right [lreplace $slice 2 2 b]
}
set slices [concat $left \
    {{1 s2 {}} {2 s2 {}} {3 s2 {}} {3 s1 {}} {2 s1 {}} {1 s1 {}}} $right]

proc units {segment} {
    global segments
    lindex [dict get $segments $segment] 0
}

proc bit {segment} {
    global segments
    lindex [dict get $segments $segment] 1
}

# fingers of one device: enough that none is over finger_max wide
proc fingers {width} {
    global finger_max
    expr {int(ceil($width / double($finger_max) - 1e-9))}
}

# devices of a slice: row, model, finger width, length, fingers, and the nets
# of its strips and gates
proc slice_devices {path segment side} {
    global unit_header unit_pair_p unit_pair_n unit_footer unit_switch
    set u [units $segment]
    set b [bit $segment]
    set name $segment$side
    set head head_$name
    set foot foot_$name
    set devices {}

    if {$b ne ""} {
        set hs hs_$name
        set fs fs_$name
        lappend devices [list swp sky130_fd_pr__pfet_01v8 [expr {$u * $unit_switch}] 0.15 1 \
            [list $hs vdd] [list tb$path$b]]
    } else {
        set hs vdd
        set fs vss
    }

    lassign $unit_header w l
    set nf [fingers [expr {$u * $w}]]
    if {$nf > 1 && $nf % 2} {incr nf}
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$k % 2 ? $head : $hs}]}
    lappend devices [list hdr sky130_fd_pr__pfet_01v8_lvt [expr {$u * $w / double($nf)}] $l $nf \
        $strips [lrepeat $nf vbp]]

    foreach row {pp np} unit [list $unit_pair_p $unit_pair_n] \
            model {sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt} \
            source [list $head $foot] {
        lassign $unit w l
        set half [fingers [expr {$u * $w}]]
        set nf [expr {2 * $half}]
        set strips {}
        set gates {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [lindex [list outn $source outp $source] [expr {$k % 4}]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [lindex {inp inn inn inp} [expr {$k % 4}]]
        }
        # the n-channel gates reach their own copies of the gate tracks from
        # below, which lanes join to the p-channel ones
        set suffix [expr {$row eq "np" ? "x" : ""}]
        set gates [string map [list inp inp$path$suffix inn inn$path$suffix] $gates]
        lappend devices [list $row $model [expr {$u * $w / double($half)}] $l $nf $strips $gates]
    }

    lassign $unit_footer w l
    set nf [fingers [expr {$u * $w}]]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$k % 2 ? $foot : $fs}]}
    lappend devices [list ftr sky130_fd_pr__nfet_01v8_lvt [expr {$u * $w / double($nf)}] $l $nf \
        $strips [lrepeat $nf vbn]]

    if {$b ne ""} {
        set gate [expr {$path == 1 ? ($b == 4 ? "vdd" : "vss") : "t$path$b"}]
        lappend devices [list swn sky130_fd_pr__nfet_01v8 [expr {$u * $unit_switch}] 0.15 1 \
            [list $fs vss] [list $gate]]
    }
    return $devices
}

# trim bit inverter of one path: the input of path 1 is tied to its mid code
proc bit_devices {path b} {
    set input [expr {$path == 1 ? ($b == 4 ? "vdd" : "vss") : "t$path$b"}]
    return [list \
        [list swp sky130_fd_pr__pfet_01v8 1 0.15 1 [list vdd tb$path$b] [list $input]] \
        [list swn sky130_fd_pr__nfet_01v8 0.5 0.15 1 [list vss tb$path$b] [list $input]]]
}

# quad switches, halves a and b: (strip nets, gate net)
proc quad_devices {path} {
    set devices {}
    foreach {source drain gate} {rfp ifp lop  rfn ifn lop  rfp ifn lon  rfn ifp lon} {
        set map [list ifp if${path}p ifn if${path}n lop l${path}p lon l${path}n]
        lappend devices [list quad sky130_fd_pr__nfet_01v8 2.5 0.15 1 \
            [string map $map [list $source $drain]] [string map $map [list $gate]]]
    }
    return $devices
}

# ----------------------------------------------------------------------------
# rows and channels, top to bottom
# ----------------------------------------------------------------------------

# Each row names where its gates and strips go: up to the channel above or
# down to the one below. Short-channel devices keep their gates and strips on
# opposite sides, because their pitch leaves no room for two vias abreast.
set rows {
    swp  {gates up   strips down        rail vdd dummy down}
    hdr  {gates up   strips {up down}   rail vdd dummy up}
    pp   {gates down strips up          rail vdd dummy up}
    np   {gates up   strips down        rail vss dummy up}
    ftr  {gates up   strips {down up}   rail vss dummy down}
    swn  {gates down strips up          rail vss dummy up}
    quad {gates up   strips down        rail vss dummy down}
}

# tracks of each channel, top to bottom; "local" is a row of short pieces,
# one a slice
set tracks {}
foreach path {1 2 3} {foreach b {0 1 2 3 4} {lappend c0 tb$path$b}}
lappend c0 local
set c6 {}
foreach path {2 3} {foreach b {0 1 2 3 4} {lappend c6 t$path$b}}
lappend c6 vdd vss l1p l1n vss l2p l2n vss l3p l3n vss
set channels [list \
    c0 $c0 \
    c1 {local vdd vbp} \
    c2 {local outn outp vdd} \
    c3 {vss inp1 inn1 vss inp2 inn2 vss inp3 inn3 vss inp1x inn1x vss inp2x inn2x vss inp3x inn3x vss} \
    c4 {outn outp local vbn} \
    c5 {local vss} \
    c6 $c6 \
    c7 {vss rfp rfn vss if1p if1n vss if2p if2n vss if3p if3n vss}]

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

proc ring_height {model w gates} {
    set pfet [string match *pfet* $model]
    set diff0 [expr {$gates eq "up" ? 0.475 : ($pfet ? 0.835 : 0.785)}]
    set top [expr {$gates eq "up" ? ($pfet ? 0.92 : 0.87) : 0.56}]
    expr {0.085 + $diff0 + $w + $top}
}

# dummies: one finger of the row's widest finger, tied to the row's rail
set dummy_width {}
foreach row [dict keys $rows] {dict set dummy_width $row 0}

set columns {}
foreach slice $slices {
    lassign $slice path segment side
    set devices [slice_devices $path $segment $side]
    set width 0
    foreach device $devices {
        lassign $device row model w l nf
        set width [expr {max($width, [ring_width $l $nf])}]
        dict set dummy_width $row [expr {max([dict get $dummy_width $row], $w)}]
    }
    lappend columns [list gm "$path $segment$side" $width $devices]
}
dict set dummy_width quad 2.5

# lanes join a net's tracks in several channels, left of everything
set lanes {vdd vdd vss vss outp outp outn outn}
foreach path {1 2 3} {
    lappend lanes inp$path [list inp$path inp${path}x] inn$path [list inn$path inn${path}x]
}
set lane_nets [dict keys $lanes]
set x [expr {0.5 + [llength $lane_nets] * $lane_pitch + 0.5}]
set array_x0 $x
set dummy_column [expr {[ring_width 2 1] + 0.2}]
set x [expr {$x + $dummy_column + $ring_gap}]
set slices_x0 $x
set placed_columns {}
foreach column $columns {
    lappend placed_columns [linsert $column 2 $x]
    set x [expr {$x + [lindex $column 2] + $ring_gap}]
}
set slices_x1 [expr {$x - $ring_gap}]
set right_dummy_x $x
set x [expr {$x + $dummy_column + $ring_gap}]
foreach path {1 2 3} {
    foreach b {0 1 2 3 4} {
        lappend placed_columns [list bit "$path $b" $x 3.0 [bit_devices $path $b]]
        set x [expr {$x + 3.0}]
    }
}
set array_x1 [expr {$x + 0.5}]
set centre [expr {($slices_x0 + $slices_x1) / 2}]

# row heights
set row_height {}
foreach row [dict keys $rows] {dict set row_height $row 0}
foreach column $placed_columns {
    foreach device [lindex $column 4] {
        lassign $device row model w l nf
        set gates [dict get $rows $row gates]
        dict set row_height $row [expr {max([dict get $row_height $row], [ring_height $model $w $gates])}]
    }
}
dict set row_height quad [ring_height sky130_fd_pr__nfet_01v8 2.5 up]
foreach row [dict keys $rows] {
    set model [expr {$row in {swp hdr pp} ? "pfet" : "nfet"}]
    dict set row_height $row [expr {max([dict get $row_height $row], \
        [ring_height $model [dict get $dummy_width $row] [dict get $rows $row gates]])}]
}

# y from the top of the first channel down
set order {c0 swp c1 hdr c2 pp c3 np c4 ftr c5 swn c6 quad c7}
set y 0.0
set track_y {}
set span {}
foreach item $order {
    if {[dict exists $channels $item]} {
        set names [dict get $channels $item]
        set top $y
        set y [expr {$y - $channel_gap}]
        set k 0
        foreach net $names {
            dict lappend track_y $item [list $net [expr {$y - ($k + 0.5) * $track_pitch}]]
            incr k
        }
        set y [expr {$y - [llength $names] * $track_pitch - $channel_gap}]
        dict set span $item [list $y $top]
    } else {
        set top $y
        set y [expr {$y - [dict get $row_height $item]}]
        dict set span $item [list $y $top]
    }
}
set array_y0 $y

proc above {row} {
    global order
    lindex $order [expr {[lsearch $order $row] - 1}]
}
proc below {row} {
    global order
    lindex $order [expr {[lsearch $order $row] + 1}]
}

# the track of a net in a channel, the nearest one when it has several;
# nothing for a net that the channel carries in local pieces
proc track {channel net from} {
    global track_y
    set found {}
    foreach entry [dict get $track_y $channel] {
        lassign $entry name y
        if {$name eq $net} {lappend found $y}
    }
    if {![llength $found]} {return ""}
    expr {$from eq "above" ? [tcl::mathfunc::max {*}$found] : [tcl::mathfunc::min {*}$found]}
}

proc local_y {channel} {
    global track_y
    foreach entry [dict get $track_y $channel] {
        lassign $entry name y
        if {$name eq "local"} {return $y}
    }
    error "channel $channel has no row for local pieces"
}

# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------

# vias on tracks, by channel and net, to merge close ones; local pieces by
# channel, column and net
set track_vias {}
set pieces {}

# metal 2 from (x, y) into a channel to the net's track, or to the channel's
# local row
proc drop {x y channel net from column} {
    global track_vias pieces track_y
    set target [track $channel $net $from]
    if {$target eq ""} {
        set target [local_y $channel]
        dict lappend pieces "$channel|$column|$net" $x
    }
    stub $x $y $target
    via1 $x $target
    dict lappend track_vias "$channel|$target" $x

    # Every LO and IF line's drops run across all six lines of their group,
    # so each line carries the same metal 2 and the same crossings.
    foreach {group pattern} {c6 {l[123][pn]} c7 {if[123][pn]}} {
        if {$channel eq $group && [regexp "^$pattern\$" $net]} {
            set ends {}
            foreach entry [dict get $track_y $channel] {
                lassign $entry name y
                if {[regexp "^$pattern\$" $name]} {lappend ends $y}
            }
            set end [expr {$from eq "below" ? [tcl::mathfunc::max {*}$ends] : [tcl::mathfunc::min {*}$ends]}]
            stub $x $target $end
        }
    }
}

# a device's strips and gates to their channels
proc route {device nets gates row column} {
    global rows
    set strip_ways [dict get $rows $row strips]
    set gate_way [dict get $rows $row gates]
    set k 0
    foreach x [dict get $device strips] net $nets {
        set way [lindex $strip_ways [expr {$k % [llength $strip_ways]}]]
        set lift [expr {min(0.35, [dict get $device w] / 2.0)}]
        if {$way eq "up"} {
            set y [expr {[dict get $device diff1] - $lift}]
            set channel [above $row]
        } else {
            set y [expr {[dict get $device diff0] + $lift}]
            set channel [below $row]
        }
        via1 $x $y
        drop $x $y $channel $net [expr {$way eq "up" ? "below" : "above"}] $column
        incr k
    }
    foreach x [dict get $device pads] net $gates {
        set pad0 [dict get $device pad0]
        if {$gate_way eq "up"} {
            set y [expr {$pad0 + 0.165}]
            set channel [above $row]
        } else {
            set y [expr {$pad0 + 0.065}]
            set channel [below $row]
        }
        via1 $x $y
        drop $x $y $channel $net [expr {$gate_way eq "up" ? "below" : "above"}] $column
    }
}

# a dummy: strips and gate joined on metal 1 to the ring, and to the rail
proc dummy {row x y0 side} {
    global rows dummy_width
    set spec [dict get $rows $row]
    set model [dict get {swp sky130_fd_pr__pfet_01v8 hdr sky130_fd_pr__pfet_01v8_lvt
        pp sky130_fd_pr__pfet_01v8_lvt np sky130_fd_pr__nfet_01v8_lvt
        ftr sky130_fd_pr__nfet_01v8_lvt swn sky130_fd_pr__nfet_01v8
        quad sky130_fd_pr__nfet_01v8} $row]
    set l [dict get {swp 0.15 hdr 2 pp 0.35 np 0.26 ftr 1.5 swn 0.15 quad 0.15} $row]
    set device [device $model [dict get $dummy_width $row] $l 1 [dict get $spec gates] $x $y0]
    set strips [dict get $device strips]
    set pad0 [dict get $device pad0]
    set top [expr {max([dict get $device diff1], $pad0 + 0.23)}]
    set bottom [expr {min([dict get $device diff0], $pad0)}]
    if {$side eq "left"} {
        set ring [expr {[dict get $device x0] + 0.085}]
        rect metal1 [expr {$ring - 0.115}] $bottom [expr {[lindex $strips end] + 0.115}] $top
    } else {
        set ring [expr {[dict get $device x1] - 0.085}]
        rect metal1 [expr {[lindex $strips 0] - 0.115}] $bottom [expr {$ring + 0.115}] $top
    }
    for {set y [expr {$bottom + 0.3}]} {$y < $top - 0.3} {set y [expr {$y + 2.0}]} {
        rect mcon [expr {$ring - 0.085}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
    }
    set x [lindex $strips 0]
    set rail [dict get $spec rail]
    if {[dict get $spec dummy] eq "up"} {
        set y [expr {$top - 0.3}]
        via1 $x $y
        drop $x $y [above $row] $rail below dummy
    } else {
        set y [expr {$bottom + 0.3}]
        via1 $x $y
        drop $x $y [below $row] $rail above dummy
    }
    return $device
}

# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) mixgm
load mixgm
snap internal

# rings of each row, left to right, for the tap that joins them
set rings {}

proc placed {row device} {
    global rings
    dict lappend rings $row [list [dict get $device x0] [dict get $device x1] \
        [dict get $device y0] [dict get $device y1]]
}

foreach row [dict keys $rows] {
    if {$row eq "quad"} continue
    set y0 [lindex [dict get $span $row] 0]
    placed $row [dummy $row $array_x0 $y0 left]
}

foreach column $placed_columns {
    lassign $column kind name x width devices
    foreach spec $devices {
        lassign $spec row model w l nf nets gates
        set y0 [lindex [dict get $span $row] 0]
        set device [device $model $w $l $nf [dict get $rows $row gates] $x $y0]
        placed $row $device
        route $device $nets $gates $row $name
    }
    if {$kind eq "bit"} {
        lassign $name path b
        set input [expr {$path == 1 ? ($b == 4 ? "vdd" : "vss") : "t$path$b"}]
        # the output lane joins the inverter's drains and the switches' gates,
        # the input lane its pfet gate and the input track
        set lane [expr {$x + 1.6}]
        set y_top [track c0 tb$path$b below]
        set y_bottom [local_y c5]
        stub $lane $y_bottom $y_top
        via1 $lane $y_top
        via1 $lane [local_y c1]
        via1 $lane $y_bottom
        dict lappend pieces "c1|$name|tb$path$b" $lane
        dict lappend pieces "c5|$name|tb$path$b" $lane
        set lane [expr {$x + 2.3}]
        set y_top [local_y c0]
        set y_bottom [track c6 $input above]
        stub $lane $y_bottom $y_top
        via1 $lane $y_top
        via1 $lane $y_bottom
        dict lappend pieces "c0|$name|$input" $lane
    }
}

foreach row [dict keys $rows] {
    if {$row eq "quad"} continue
    set y0 [lindex [dict get $span $row] 0]
    placed $row [dummy $row $right_dummy_x $y0 right]
}

# quads under the centre: paths 1, 2, 3 left, mirrored right
set quads {}
foreach path {1 2 3} {lappend quads {*}[lmap device [quad_devices $path] {list $path a $device}]}
foreach entry [lreverse $quads] {lappend quads [lreplace $entry 1 1 b]}
set pitch [expr {[ring_width 0.15 1] + $ring_gap}]
set x [expr {$centre - ([llength $quads] + 2) * $pitch / 2}]
set y0 [lindex [dict get $span quad] 0]
placed quad [dummy quad $x $y0 left]
set x [expr {$x + $pitch}]
foreach entry $quads {
    lassign $entry path side spec
    lassign $spec row model w l nf nets gates
    set device [device $model $w $l $nf up $x $y0]
    placed quad $device
    route $device $nets $gates quad "quad $path"
    set x [expr {$x + $pitch}]
}
placed quad [dummy quad $x $y0 right]

# tap between rings that do not touch, so each row is one body net
foreach row [dict keys $rows] {
    set tap [expr {$row in {swp hdr pp} ? "nsd" : "psd"}]
    set list [lsort -real -index 0 [dict get $rings $row]]
    foreach left [lrange $list 0 end-1] right [lrange $list 1 end] {
        lassign $left lx0 lx1 ly0 ly1
        lassign $right rx0 rx1 ry0 ry1
        if {$rx0 > $lx1 + 0.001} {
            rect $tap [expr {$lx1 - 0.17}] [expr {max($ly0, $ry0)}] [expr {$rx0 + 0.17}] \
                [expr {min($ly1, $ry1)}]
        }
    }
    # one well under every p-channel row
    if {$tap eq "nsd"} {
        set x0 [lindex [lindex $list 0] 0]
        set x1 [lindex [lindex $list end] 1]
        set y0 [tcl::mathfunc::min {*}[lmap ring $list {lindex $ring 2}]]
        set y1 [tcl::mathfunc::max {*}[lmap ring $list {lindex $ring 3}]]
        rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
    }
}

# tracks across the whole cell
foreach channel [dict keys $track_y] {
    foreach entry [dict get $track_y $channel] {
        lassign $entry net y
        if {$net eq "local"} continue
        rect metal1 $array_x0 [expr {$y - $track_width / 2}] $array_x1 [expr {$y + $track_width / 2}]
    }
}
set lane_x {}
set k 0
foreach net $lane_nets {
    dict set lane_x $net [expr {0.5 + $k * $lane_pitch}]
    incr k
}
foreach channel [dict keys $track_y] {
    foreach entry [dict get $track_y $channel] {
        lassign $entry net y
        if {$net eq "local"} continue
        set x0 $array_x0
        dict for {lane members} $lanes {
            if {$net in $members} {set x0 [expr {[dict get $lane_x $lane] - 0.2}]}
        }
        rect metal1 $x0 [expr {$y - $track_width / 2}] $array_x0 [expr {$y + $track_width / 2}]
    }
}

# local pieces, one a column and net
dict for {key xs} $pieces {
    lassign [split $key |] channel column net
    set y [local_y $channel]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $track_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $track_width / 2}]
}

# vias on one track closer than a via and a space: join their metal 2
dict for {key xs} $track_vias {
    lassign [split $key |] channel y
    set xs [lsort -real -unique $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {
            rect metal2 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
        }
    }
}

# lanes
dict for {net x} $lane_x {
    set ys {}
    foreach channel [dict keys $track_y] {
        foreach entry [dict get $track_y $channel] {
            lassign $entry name y
            if {$name in [dict get $lanes $net]} {lappend ys $y}
        }
    }
    stub $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {via1 $x $y}
}

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

set ports {vdd vdd vss vss rfp rfp rfn rfn outp outp outn outn vbp vbp vbn vbn}
foreach path {1 2 3} {
    lappend ports l${path}p l${path}p l${path}n l${path}n if${path}p if${path}p if${path}n if${path}n \
        g${path}p inp$path g${path}n inn$path
}
foreach path {2 3} {
    foreach b {0 1 2 3 4} {lappend ports t${path}_$b t$path$b}
}
foreach {port net} $ports {
    set done 0
    foreach channel [dict keys $track_y] {
        foreach entry [dict get $track_y $channel] {
            lassign $entry name y
            if {$name eq $net && !$done} {
                set x [expr {[dict exists $lane_x $net] ? [dict get $lane_x $net] + 0.6 : $array_x0 + 0.3}]
                box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
                label $port c metal1
                set done 1
            }
        }
    }
    if {!$done} {error "port $port has no track"}
}

puts "SPANS $span"
puts "FLOORPLAN slices $slices_x0 $slices_x1 centre $centre right $right_dummy_x end $array_x1 bottom $array_y0"
select top cell
puts "MIXGM [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
