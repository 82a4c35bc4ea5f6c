# Charge pump layout

# Unit sizes of the legs and references {model w l}
set unit(psrc) {pf 20 5}
set unit(pcas) {pfl 8 0.5}
set unit(nsnk) {nfl 4 4}
set unit(ncas) {nfl 2 0.5}

# Units per leg, and the unit columns of the matched rows with a dummy at each end
set legs {f 4 b0 1 b1 2 b2 4}
set pmos_order {dummy b2 f b1 cp f b2 rp b0 b2 f cp b1 f b2 dummy}
set nmos_order {dummy b2 f b1 rn f b2 b0 b2 f rn b1 f b2 dummy}

# Nets of the unit columns {name drain gate source body}, # numbers repeated units
set unit_nets {
    psrc/rp {xmrp rp1 ib_cp vdda vdda}
    pcas/rp {xmrpc ib_cp vbpc rp1 vdda}
    psrc/cp {xmcp# cp1 ib_cp vdda vdda}
    pcas/cp {xmcpc# vbn vbpc cp1 vdda}
    nsnk/rn {xmrn# rn1 vbn vssa vssa}
    ncas/rn {xmrnc# vbn vbnc rn1 vssa}
    psrc/f {xmpsf# psf ib_cp vdda vdda}
    pcas/f {xmpcf# xup vbpc psf vdda}
    nsnk/f {xmnsf# nsf vbn vssa vssa}
    ncas/f {xmncf# xdn vbnc nsf vssa}
    psrc/b0 {xmpsb0# psb0 ib_cp vdda vdda}
    pcas/b0 {xmpcb0# pb0 vbpc psb0 vdda}
    nsnk/b0 {xmnsb0# nsb0 vbn vssa vssa}
    ncas/b0 {xmncb0# nb0 vbnc nsb0 vssa}
    psrc/b1 {xmpsb1# psb1 ib_cp vdda vdda}
    pcas/b1 {xmpcb1# pb1 vbpc psb1 vdda}
    nsnk/b1 {xmnsb1# nsb1 vbn vssa vssa}
    ncas/b1 {xmncb1# nb1 vbnc nsb1 vssa}
    psrc/b2 {xmpsb2# psb2 ib_cp vdda vdda}
    pcas/b2 {xmpcb2# pb2 vbpc psb2 vdda}
    nsnk/b2 {xmnsb2# nsb2 vbn vssa vssa}
    ncas/b2 {xmncb2# nb2 vbnc nsb2 vssa}
}

# Spacings, pitches and widths (um)
set device_gap 2.0
set track_width 0.4
set track_gap 0.4
set channel_margin 1.6
set trunk_width 0.6
set trunk_gap 0.8

# Wider tracks and trunks for the supplies, which carry the reset drivers' edges
set supplies {vdda vssa}
set supply_track_width 1.2
set supply_trunk_width 2.4

set ports {vdda vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint}

# Quiet nets get wide gaps on their tracks
# A few fF from xup to the dn gate line or to xdn moved the static phase error by 150 ps,
# because each pulse edge then puts its charge on whichever output xup is steered to.
set quiet {xup xdn}
set quiet_gap 2.0

# Order a channel's tracks so that the supplies meet between the down and up groups
proc order_tracks {nets direction} {
    global supplies quiet
    set power {}
    set calm {}
    set other {}
    foreach net $nets {
        if {[lsearch $supplies $net] >= 0} {
            lappend power $net
        } elseif {[lsearch $quiet $net] >= 0} {
            lappend calm $net
        } else {
            lappend other $net
        }
    }
    if {$direction eq "down"} {
        return [concat $other $calm $power]
    }
    return [concat $power $other]
}

# Give each net its track and trunk width
proc wire_width {net kind} {
    global supplies
    upvar #0 ${kind}_width width supply_${kind}_width supply_width
    return [expr {[lsearch $supplies $net] < 0 ? $width : $supply_width}]
}

# Kit models by short name
set models(nf) sky130_fd_pr__nfet_01v8
set models(nfl) sky130_fd_pr__nfet_01v8_lvt
set models(pf) sky130_fd_pr__pfet_01v8
set models(pfl) sky130_fd_pr__pfet_01v8_lvt

# Round to the 5 nm grid
proc g {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Draw a via centred at (x, y)
# Metal1 must pass a via1 by 0.03 um along the whole of two opposite edges, and the generator's
# stripes, ring and gate pads are narrower than the via, so a patch is added along them.
proc via {kind x y {along vertical}} {
    switch $kind {
        via1 {set half 0.13}
        via2 {set half 0.14}
        via3 {set half 0.16}
    }
    box values [g [expr {$x - $half}]]um [g [expr {$y - $half}]]um \
        [g [expr {$x + $half}]]um [g [expr {$y + $half}]]um
    if {$kind eq "via1"} {
        paint via1
        if {$along eq "vertical"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    } else {
        sky130::${kind}_draw
    }
}

# Compute finger pitch, gate contact and guard ring places as the kit's generator draws them
# Fingers under 0.19 um are spread to a 0.48 um pitch by the generator.
proc mos_geometry {model w l nf} {
    set pmos [string match p* $model]
    set half_length [expr {$l / 2.0}]
    if {$nf > 1 && $l < 0.19} {set half_length 0.095}
    set pitch [expr {2 * $half_length + 0.29}]
    set finger [expr {double($w) / $nf}]
    set gate_offset [expr {$pmos ? 0.32 : 0.275}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set ring_y [expr {$finger / 2.0 + $gate_offset + 0.51}]
    return [dict create pitch $pitch finger $finger gate_y [expr {$finger / 2.0 + $gate_offset}] \
        ring_x $ring_x ring_y $ring_y half_x [expr {$ring_x + 0.265}] half_y [expr {$ring_y + 0.265}]]
}

# Measure a MIM cell, whose metal3 plate passes the capacitor by 0.2 um and its via column
proc cap_geometry {w l} {
    return [dict create half_x [expr {($w + 1.86) / 2.0}] half_y [expr {($l + 0.4) / 2.0}]]
}

# Size a table entry
proc device_size {device} {
    if {[lindex $device 1] eq "cap"} {
        lassign $device name kind w l
        set geometry [cap_geometry $w $l]
    } else {
        lassign $device name model w l nf
        set geometry [mos_geometry $model $w $l $nf]
    }
    return [list [expr {2 * [dict get $geometry half_x]}] [expr {2 * [dict get $geometry half_y]}]]
}

# Record a terminal for routing: {row x y net direction layer width}
set requests {}

proc request {row x y net direction layer {width 0.28}} {
    global requests
    lappend requests [list $row [g $x] [g $y] $net $direction $layer $width]
}

# Place one transistor centred at (x, y) and record its terminals
# The generator alternates gate contacts top and bottom for fingers under 0.26 um. With
# min_allc 0 every finger gets both, and the bars below merge contacts that would sit too close.
proc place_mos {row device x y} {
    global models
    lassign $device name model w l nf drain gate source body
    set geometry [mos_geometry $model $w $l $nf]
    dict with geometry {}
    box values [g [expr {$x - $ring_x}]]um [g [expr {$y - $ring_y}]]um \
        [g [expr {$x - $ring_x}]]um [g [expr {$y - $ring_y}]]um
    magic::gencell sky130::$models($model) $name w [g $finger] l $l nf $nf \
        guard 1 topc 1 botc 1 viagt 100 viagb 0 min_allc 0
    # Check the placement, since gencell places the ring corner and not the cell corner
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 400.0}]
    set centre_y [expr {($y1 + $y2) / 400.0}]
    if {abs($centre_x - $x) > 0.003 || abs($centre_y - $y) > 0.003} {
        error "$name placed at ($centre_x, $centre_y) instead of ($x, $y)"
    }
    select clear

    # Join the gate contacts of every finger
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    set top [expr {$y + $gate_y}]
    set bottom [expr {$y - $gate_y}]
    if {$nf > 1 && $l < 0.33} {
        foreach contact_y [list $top $bottom] {
            rect poly [expr {$first - 0.165}] [expr {$contact_y - 0.165}] \
                [expr {$last + 0.165}] [expr {$contact_y + 0.165}]
            rect locali [expr {$first - 0.165}] [expr {$contact_y - 0.085}] \
                [expr {$last + 0.165}] [expr {$contact_y + 0.085}]
        }
    }
    foreach contact_y [list $top $bottom] {
        rect metal1 [expr {$first - 0.2}] [expr {$contact_y - 0.13}] [expr {$last + 0.2}] [expr {$contact_y + 0.13}]
    }

    # Take drains and sources down, alternating from the drain at the left
    # Each stripe is taken at its lower end, which keeps the parallel stubs short.
    set stripe_via_y [expr {$y - $finger / 2.0 + 0.16}]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set stripe_x [expr {$x + ($stripe - $nf / 2.0) * $pitch}]
        via via1 $stripe_x $stripe_via_y
        request $row $stripe_x $stripe_via_y [expr {$stripe % 2 ? $source : $drain}] down metal2
    }

    # Take the gate and the guard ring up
    via via1 $x $top horizontal
    request $row $x $top $gate up metal2
    set body_x [expr {$x - $ring_x + 0.2}]
    via via1 $body_x [expr {$y + $ring_y}] horizontal
    request $row $body_x [expr {$y + $ring_y}] $body up metal2
}

# Place a MIM capacitor centred at (x, y) and return where its plates are reached on metal4
proc place_cap {name w l x y} {
    set geometry [cap_geometry $w $l]
    set left [expr {$x - [dict get $geometry half_x]}]
    set low [expr {$y - [dict get $geometry half_y]}]
    box values [g $left]um [g $low]um [g $left]um [g $low]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    return [dict create top_x [expr {$left + 0.4 + $w / 2.0}] top_y [expr {$low + 0.2 + $l / 2.0}] \
        bottom_x [expr {$left + $w + 1.6}] bottom_y [expr {$low + 0.3}]]
}

# Join both plates of a capacitor to their tracks below its row
proc join_plates {row plates top bottom} {
    request $row [dict get $plates top_x] [dict get $plates top_y] $top down metal4 1.0
    request $row [dict get $plates bottom_x] [dict get $plates bottom_y] $bottom down metal4 0.48
}

# Rows from the top: {name model w l nf drain gate source body} or {name cap w l top bottom}
# Every transistor sits in its own guard ring. Its sources and drains are routed to the channel
# below its row, its gate and ring to the channel above.
set rows {}

# Bias and amplifier sources
lappend rows {
    {xmat1 pf 42 2 6 a1 ib_ugb vdda vdda}
    {xmapt pf 28 2 4 ptail ib_ugb vdda vdda}
    {xmbd pf 28 2 4 ib_ugb ib_ugb vdda vdda}
    {xmbm pf 14 2 2 nbu ib_ugb vdda vdda}
    {xmbcn pf 7 2 1 vbnc ib_ugb vdda vdda}
    {xmat2 pf 42 2 6 a2 ib_ugb vdda vdda}
}

# Amplifier pmos pair between dummies, folding cascodes and cascode bias
lappend rows {
    {xmac1 pfl 42 0.5 6 x1 vbpc a1 vdda}
    {xdap1 pfl 10 0.5 1 ptail ptail ptail ptail}
    {xmap1_a pfl 10 0.5 1 b1 vctrl ptail ptail}
    {xmap2_a pfl 10 0.5 1 b2 vbuf ptail ptail}
    {xmap2_b pfl 10 0.5 1 b2 vbuf ptail ptail}
    {xmap1_b pfl 10 0.5 1 b1 vctrl ptail ptail}
    {xdap2 pfl 10 0.5 1 ptail ptail ptail ptail}
    {xmac2 pfl 42 0.5 6 vbuf vbpc a2 vdda}
    {xmbpd pfl 4 4 1 vbpc vbpc vdda vdda}
}

# Build a matched row of unit devices in the given column order
proc unit_row {order kind} {
    global unit legs unit_nets
    lassign $unit($kind) model w l
    set rail [expr {[string match p* $model] ? "vdda" : "vssa"}]
    set row {}
    foreach column $order {
        set index [incr count($column)]
        if {$column eq "dummy"} {
            lappend row [list x${kind}_dummy$index $model $w $l 1 $rail $rail $rail $rail]
            continue
        }
        if {![dict exists $unit_nets $kind/$column]} {error "no unit $column in a $kind row"}
        lassign [dict get $unit_nets $kind/$column] name drain gate source body
        lappend row [list [string map [list # $index] $name] $model $w $l 1 $drain $gate $source $body]
    }
    foreach {leg units} $legs {
        if {![info exists count($leg)] || $count($leg) != $units} {
            error "$kind row holds [expr {[info exists count($leg)] ? $count($leg) : 0}] units of leg $leg, not $units"
        }
    }
    return $row
}

# Pump sources over their cascodes, column by column
lappend rows [unit_row $pmos_order psrc]
lappend rows [unit_row $pmos_order pcas]

# Steering switches next to the trunks, then the bit inverters and switches
set bit_row {
    {xmsup pfl 4 0.35 1 vctrl upb xup vdda}
    {xmsupi pfl 4 0.35 1 vbuf up xup vdda}
    {xmsdn nfl 2 0.15 1 vctrl dn xdn vssa}
    {xmsdni nfl 2 0.15 1 vbuf dnb xdn vssa}
}
foreach bit {0 1 2} {
    lappend bit_row \
        [list xmi${bit}n nf 0.42 0.15 1 icp${bit}b icp$bit vssa vssa] \
        [list xmi${bit}p pf 0.84 0.15 1 icp${bit}b icp$bit vdda vdda] \
        [list xmsob$bit pfl 2 0.35 1 xup icp${bit}b pb$bit vdda] \
        [list xmsdb$bit pfl 2 0.35 1 vbuf icp$bit pb$bit vdda] \
        [list xmnob$bit nfl 1 0.15 1 xdn icp$bit nb$bit vssa] \
        [list xmndb$bit nfl 1 0.15 1 vbuf icp${bit}b nb$bit vssa]
}
lappend rows $bit_row

# Pump cascodes over their sinks
lappend rows [unit_row $nmos_order ncas]
lappend rows [unit_row $nmos_order nsnk]

# Amplifier nmos pair between dummies, its tail, cascodes, mirror and bias
lappend rows {
    {xmbm1 nfl 10 2 2 b1 x1 vssa vssa}
    {xmbc1 nfl 10 0.5 2 x1 vbnc b1 vssa}
    {xdan1 nfl 10 0.5 1 vssa vssa vssa vssa}
    {xman1_a nfl 10 0.5 1 a1 vctrl ntail vssa}
    {xman2_a nfl 10 0.5 1 a2 vbuf ntail vssa}
    {xman2_b nfl 10 0.5 1 a2 vbuf ntail vssa}
    {xman1_b nfl 10 0.5 1 a1 vctrl ntail vssa}
    {xdan2 nfl 10 0.5 1 vssa vssa vssa vssa}
    {xmbc2 nfl 10 0.5 2 vbuf vbnc b2 vssa}
    {xmbm2 nfl 10 2 2 b2 x1 vssa vssa}
    {xmant nfl 8 2 1 ntail nbu vssa vssa}
    {xmbn nfl 4 2 1 nbu nbu vssa vssa}
    {xmbpn nfl 2 2 1 vbpc nbu vssa vssa}
    {xmbcd nfl 0.42 4 1 vbnc vbnc vssa vssa}
}

# Reset drivers
lappend rows {
    {xmrbdn nf 1.26 0.15 1 rstd vdda rst vssa}
    {xmrbdp pf 2.52 0.15 1 rstd vssa rst vdda}
    {xmrb1n nf 6 0.15 1 rst1 rstd vssa vssa}
    {xmrb1p pf 12 0.15 1 rst1 rstd vdda vdda}
    {xmrb2n nf 32 0.15 8 rsn rst1 vssa vssa}
    {xmrb2p pf 64 0.15 16 rsn rst1 vdda vdda}
    {xmrb4p pf 64 0.15 16 rsp rstb1 vdda vdda}
    {xmrb4n nf 32 0.15 8 rsp rstb1 vssa vssa}
    {xmrb3p pf 12 0.15 1 rstb1 rstb vdda vdda}
    {xmrb3n nf 6 0.15 1 rstb1 rstb vssa vssa}
}

# Reset gate and its dummies, each in its own guard ring
lappend rows {
    {xmdcn nfl 60 0.15 12 vctrl rsp vctrl vssa}
    {xmrstn nfl 120 0.15 24 vctrl rsn vint vssa}
    {xmdin nfl 60 0.15 12 vint rsp vint vssa}
    {xmdcp pf 84 0.15 12 vctrl rsn vctrl vdda}
    {xmrstp pf 168 0.15 24 vctrl rsp vint vdda}
    {xmdip pf 84 0.15 12 vint rsn vint vdda}
}

# C_prop
# xcprop shares the bottom row with xcbuf. Its top plate goes to vctrl and its bottom plate to
# vint, each on a metal4 stub to its own track below the row.
set cprop_size {21.25 21.25}
proc join_cprop {row plates} {
    join_plates $row $plates vctrl vint
}

# Buffer capacitor and C_prop in the bottom row
lappend rows [list {xcbuf cap 10 10 vbuf vssa} [list xcprop cap {*}$cprop_size]]

# Size the rows and place the devices along them
set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    set height 0
    set x 0
    set places {}
    foreach device [lindex $rows $row] {
        lassign [device_size $device] width device_height
        lappend places [g [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $device_gap}]
        if {$device_height > $height} {set height $device_height}
    }
    set row_height($row) $height
    set row_places($row) $places
}

# List the nets a row takes down or up
proc channel_nets {row_list row direction} {
    set nets {}
    foreach device [lindex $row_list $row] {
        if {[lindex $device 1] eq "cap"} {
            if {$direction eq "down"} {lappend nets {*}[lrange $device 4 5]}
        } elseif {$direction eq "down"} {
            lappend nets [lindex $device 5] [lindex $device 7]
        } else {
            lappend nets [lindex $device 6] [lindex $device 8]
        }
    }
    return [lsort -unique $nets]
}

# Stack the channels and rows from the top, channel c above row c
# The channel below the last row grows as its tracks are asked for.
load pump -silent
box values 0 0 0 0
set y 0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set down {}
    set up {}
    if {$channel > 0} {set down [channel_nets $rows [expr {$channel - 1}] down]}
    if {$channel < $row_count} {set up [channel_nets $rows $channel up]}
    set y [expr {$y - $channel_margin}]
    foreach direction {down up} {
        foreach net [order_tracks [set $direction] $direction] {
            set width [wire_width $net track]
            set extra [expr {[lsearch $quiet $net] < 0 ? 0.0 : $quiet_gap - $track_gap}]
            set y [expr {$y - $extra}]
            set track($channel,$direction,$net) [g [expr {$y - $width / 2.0}]]
            set y [expr {$y - $width - $track_gap - $extra}]
        }
    }
    set next_track_top $y
    set y [expr {$y + $track_gap - $channel_margin}]
    if {$channel < $row_count} {
        set row_y($channel) [g [expr {$y - $row_height($channel) / 2.0}]]
        set y [expr {$y - $row_height($channel)}]
    }
}

# Place every device
for {set row 0} {$row < $row_count} {incr row} {
    foreach device [lindex $rows $row] x $row_places($row) {
        if {[lindex $device 1] eq "cap"} {
            lassign $device name kind w l top bottom
            set plates [place_cap $name $w $l $x $row_y($row)]
            if {$name eq "xcprop"} {
                join_cprop $row $plates
            } else {
                join_plates $row $plates $top $bottom
            }
        } else {
            place_mos $row $device $x $row_y($row)
        }
    }
    puts "row $row: [llength [lindex $rows $row]] devices"
}

# Draw a stub from every terminal to its track
foreach item $requests {
    lassign $item row x y net direction layer width
    set channel [expr {$direction eq "down" ? $row + 1 : $row}]
    if {![info exists track($channel,$direction,$net)]} {
        if {$channel < $row_count} {error "no $direction track for $net above row $row"}
        set width [wire_width $net track]
        set track($channel,$direction,$net) [g [expr {$next_track_top - $width / 2.0}]]
        set next_track_top [expr {$next_track_top - $width - $track_gap}]
    }
    set track_y $track($channel,$direction,$net)
    set key $channel,$direction,$net
    if {![info exists span($key)]} {set span($key) [list $x $x]}
    lassign $span($key) low high
    set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    set half [expr {$width / 2.0}]
    if {$layer eq "metal2"} {
        if {$direction eq "down"} {
            rect metal2 [expr {$x - $half}] [expr {$track_y - 0.19}] [expr {$x + $half}] [expr {$y + 0.18}]
        } else {
            rect metal2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$track_y + 0.19}]
        }
        via via2 $x $track_y
    } else {
        rect metal4 [expr {$x - $half}] [expr {$track_y - 0.3}] [expr {$x + $half}] $y
        via via3 $x $track_y
    }
}

# Join the tracks of each net by a metal4 trunk left of the rows
# A net on a single track that is no port keeps that track alone.
set nets {}
foreach key [array names span] {lappend nets [lindex [split $key ,] 2]}
set nets [lsort -unique $nets]
set trunk_nets {}
foreach net $nets {
    set keys [array names span *,$net]
    if {[llength $keys] < 2 && [lsearch $ports $net] < 0} {
        lassign $span([lindex $keys 0]) low high
        set track_y $track([lindex $keys 0])
        set half [expr {[wire_width $net track] / 2.0}]
        rect metal3 [expr {$low - 0.3}] [expr {$track_y - $half}] [expr {$high + 0.3}] [expr {$track_y + $half}]
        continue
    }
    set top -1e9
    set bottom 1e9
    foreach key $keys {
        set top [expr {max($top, $track($key))}]
        set bottom [expr {min($bottom, $track($key))}]
    }
    lappend trunk_nets [list $net $top $bottom]
}

# Share trunk columns between nets whose spans do not overlap, nearest column first
set column_bottoms {}
set column_widths {}
foreach item [lsort -real -decreasing -index 1 $trunk_nets] {
    lassign $item net top bottom
    set column 0
    while {$column < [llength $column_bottoms] && [lindex $column_bottoms $column] < $top + 3.0} {
        incr column
    }
    set width [wire_width $net trunk]
    if {$column == [llength $column_bottoms]} {
        lappend column_bottoms $bottom
        lappend column_widths $width
    } else {
        lset column_bottoms $column $bottom
        lset column_widths $column [expr {max($width, [lindex $column_widths $column])}]
    }
    set trunk_column($net) $column
}
set edge [expr {-$device_gap}]
foreach width $column_widths {
    lappend column_places [g [expr {$edge - $width / 2.0}]]
    set edge [expr {$edge - $width - $trunk_gap}]
}

# Draw the trunks and run each track to its trunk
foreach item $trunk_nets {
    lassign $item net top bottom
    set trunk_x [lindex $column_places $trunk_column($net)]
    set half_trunk [expr {[wire_width $net trunk] / 2.0}]
    set half_track [expr {[wire_width $net track] / 2.0}]
    foreach key [array names span *,$net] {
        lassign $span($key) low high
        set track_y $track($key)
        rect metal3 [expr {$trunk_x - $half_trunk}] [expr {$track_y - $half_track}] \
            [expr {$high + 0.3}] [expr {$track_y + $half_track}]
        set via_half_x [expr {max(0.16, $half_trunk - 0.05)}]
        set via_half_y [expr {max(0.16, $half_track - 0.05)}]
        box values [g [expr {$trunk_x - $via_half_x}]]um [g [expr {$track_y - $via_half_y}]]um \
            [g [expr {$trunk_x + $via_half_x}]]um [g [expr {$track_y + $via_half_y}]]um
        sky130::via3_draw
    }
    rect metal4 [expr {$trunk_x - $half_trunk}] [expr {$bottom - $half_track - 0.1}] \
        [expr {$trunk_x + $half_trunk}] [expr {$top + $half_track + 0.1}]
    set trunk($net) [list $trunk_x $top]
}

puts "[llength $requests] terminals on [array size span] tracks, [llength $column_widths] trunk columns"

# Label the ports on their trunks
set index 0
foreach net $ports {
    if {![info exists trunk($net)]} {error "port $net has no trunk"}
    lassign $trunk($net) trunk_x top
    box values [g [expr {$trunk_x - 0.2}]]um [g [expr {$top - 0.1}]]um \
        [g [expr {$trunk_x + 0.2}]]um [g [expr {$top + 0.1}]]um
    label $net c metal4
    port make [incr index]
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pump: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir build/layout
gds write build/layout/pump.gds
puts "wrote build/layout/pump.gds"
quit -noprompt
