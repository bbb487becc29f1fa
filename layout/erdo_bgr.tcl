# erdo_bgr layout: PNP array, start-up devices and mirror in one row above a row of res_xhigh_po strips

# strips a resistor and their length, as netlist/erdo_bgr.spice gives them
set r1_strips 8
set r2a_strips 76
set r2b_strips 76
set r3_strips 37
set strip_length 14.48
set end_dummies 1

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
source [file join [file dirname [info script]] place.tcl]

drc off
cellname rename (UNNAMED) erdo_bgr
load erdo_bgr

# Coordinates are snapped to Magic's 5 nm grid before they reach the box.
proc grid {value} {return [expr {round($value / 0.005) * 0.005}]}
proc um {value} {return [format %.3fum [grid $value]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer index x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Stubs and tracks
# Every terminal leaves on a vertical metal1 stub and lands with a via1 on the horizontal
# metal2 track of its net. Stubs cross the other nets' tracks freely; the checks at the end
# refuse two stubs of different nets that touch and two nets that overlap on one track.
set stubs {}
array set track_y {}
array set track_nets {}
array set track_x {}
array set reach {}

proc stub {net x y1 y2 {width 0.32}} {
    global stubs
    set half [expr {$width / 2}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set half [expr {max($half, 0.16)}]
    lappend stubs [list $net [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

proc tracks {names y step} {
    global track_y
    foreach name $names {
        set track_y($name) $y
        set y [expr {$y + $step}]
    }
}

proc land {net track x {via 1}} {
    global track_y track_nets track_x
    if {$via} {square via1 $x $track_y($track) 0.16}
    if {![info exists track_x($track,$net)]} {lappend track_nets($track) $net}
    lappend track_x($track,$net) $x
}

proc connect {net track x y {width 0.32}} {
    global track_y
    set ty $track_y($track)
    set end [expr {$ty > $y ? $ty + 0.21 : $ty - 0.21}]
    stub $net $x $y $end $width
    land $net $track $x
}

# A supply terminal also ties the guard ring that its stub crosses: an li tab on the outer
# edge of the ring bar carries an mcon under the stub. The tab abuts the bar rather than
# overlapping it, because li painted over a tap contact would replace the contact.
proc ring_tie {x bar_edge outward} {
    set y2 [expr {$bar_edge + $outward * 0.42}]
    rect locali [expr {$x - 0.2}] $bar_edge [expr {$x + 0.2}] $y2
    square viali $x [expr {($bar_edge + $y2) / 2}] 0.085
}

# Row devices
# Every MOSFET is turned by 90 degrees, so that its two diffusion terminals face the tracks
# above and below the row and its gate contacts run down its sides. Offsets are from the
# centre of the device's bounding box: channel edges, gate contact metal, half width.
array set outline {
    pfet_01v8,6,18      {-3.0 3.0 3.205 3.435 4.095}
    pfet_01v8,0.42,18   {-0.21 0.21 0.415 0.645 1.305}
    pfet_01v8,2,0.5     {-1.18 0.82 1.025 1.255 1.92}
    pfet_01v8,0.84,0.5  {-0.6 0.24 0.445 0.675 1.34}
    pfet_01v8,0.42,1    {-0.39 0.03 0.235 0.465 1.13}
    nfet_01v8,0.42,18   {-0.21 0.21 0.37 0.6 1.26}
    nfet_01v8,1,1       {-0.655 0.345 0.505 0.735 1.395}
    nfet_01v8,0.42,0.5  {-0.365 0.055 0.215 0.445 1.105}
}

proc device {name type w l x} {
    global outline row_y dev
    set key $type,$w,$l
    lassign $outline($key) c1 c2 g1 g2 half
    set cx [expr {$x + $half}]
    if {$l >= 18} {set contacts {topc 1 botc 1}} else {set contacts {topc 1 botc 0}}
    place $name sky130_fd_pr__$type $cx $row_y 90 w $w l $l nf 1 {*}$contacts
    set dev($name) [dict create cx $cx l $l half $half \
        c1 [expr {$cx + $c1}] c2 [expr {$cx + $c2}] g1 [expr {$cx + $g1}] g2 [expr {$cx + $g2}]]
    return [expr {$x + 2 * $half}]
}

proc dev {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc terminal_x {name} {return [expr {([dev $name c1] + [dev $name c2]) / 2}]}

# y of a diffusion terminal's metal (side 1 top, -1 bottom) and of the ring bar's outer edge
proc terminal_y {name side} {
    global row_y
    return [expr {$row_y + $side * ([dev $name l] / 2.0 + 0.1)}]
}

proc bar_edge {name side} {
    global row_y
    return [expr {$row_y + $side * ([dev $name l] / 2.0 + 0.8)}]
}

proc side_of {track} {
    global track_y row_y
    return [expr {$track_y($track) > $row_y ? 1 : -1}]
}

# A diffusion terminal to a track, above or below the device as the track lies
proc drain {name net track {tie 0}} {
    set side [side_of $track]
    set x [terminal_x $name]
    connect $net $track $x [terminal_y $name $side]
    if {$tie} {ring_tie $x [bar_edge $name $side] $side}
}

# A gate contact, taken up or down its side metal to a track
proc gate {name net track} {
    global row_y
    set side [side_of $track]
    set x [expr {([dev $name g1] + [dev $name g2]) / 2}]
    set start [expr {$row_y + $side * ([dev $name l] / 2.0 - 0.1)}]
    connect $net $track $x $start [expr {[dev $name g2] - [dev $name g1]}]
}

# A diffusion terminal tied to its own guard ring with li (dummies, and sources on the rail
# of the ring's own net)
proc terminal_to_ring {name side} {
    global row_y
    set l [dev $name l]
    rect locali [dev $name c1] [expr {$row_y + $side * ($l / 2.0 + 0.23)}] \
        [dev $name c2] [expr {$row_y + $side * ($l / 2.0 + 0.63)}]
}

proc gate_to_ring {name} {
    global row_y
    set l [dev $name l]
    rect locali [expr {[dev $name g2] - 0.03}] [expr {$row_y - $l / 4.0}] \
        [expr {[dev $name cx] + [dev $name half] - 0.35}] [expr {$row_y + $l / 4.0}]
}

# li across the gap between the side bars of two neighbouring rings
proc join_rings {left right} {
    global row_y
    rect locali [expr {[dev $left cx] + [dev $left half] - 0.18}] [expr {$row_y - 0.3}] \
        [expr {[dev $right cx] - [dev $right half] + 0.18}] [expr {$row_y + 0.3}]
}

# Floor plan
# From the bottom: the resistor's lower tracks, the strip row, the band that carries the
# resistor's upper chain links, the shared nets and the row's lower tracks, then the device
# row and its upper tracks.
set pitch 0.6
set strip_pitch 1.17
set body_end [expr {($strip_length - 0.16) / 2}]
set res_half_height [expr {$body_end + 2.99}]
set res_lower_tracks {VSSB R1_bot R2A_bot R2B_bot R3_bot}
set band_tracks {R3_top R2B_top R2A_top R1_top VSS VE2 VA VB VBG VDD EN NX NMC2 NMB2 NMA2}
set row_upper_tracks {mirror_a mirror_b mirror_c X NS ENB VG}

set riser_foot 0.45
tracks [lreverse $res_lower_tracks] 1.2 $pitch
set res_y [expr {$track_y(VSSB) + 0.56 + $res_half_height}]
set band_y [expr {$res_y + $res_half_height + 0.5}]
tracks $band_tracks $band_y $pitch
set row_y [expr {$track_y(NMA2) + 0.5 + 10.3}]
tracks $row_upper_tracks [expr {$row_y + 10.3 + 0.5}] $pitch

# Resistor strips
# One generator instance holds every strip, dummies included, all in one orientation on one
# pitch. Each resistor's strips are spread along the row so that its centre falls on the
# array's centre: each next strip goes to the resistor whose own next strip is most overdue
# against an even spacing, which also alternates R2A with R2B.
set counts [dict create R1 $r1_strips R2A $r2a_strips R2B $r2b_strips R3 $r3_strips]
set total 0
dict for {name count} $counts {incr total $count}
set placed [dict create R1 0 R2A 0 R2B 0 R3 0]
set order {}
for {set position 0} {$position < $total} {incr position} {
    set best ""
    dict for {name count} $counts {
        set done [dict get $placed $name]
        if {$done == $count} continue
        set due [expr {($done + 0.5) * $total / double($count)}]
        if {$best eq "" || $due < $best_due} {set best $name; set best_due $due}
    }
    lappend order $best
    dict incr placed $best
}
set strips [concat [lrepeat $end_dummies dummy] $order [lrepeat $end_dummies dummy]]
set strip_count [llength $strips]

set res_core [expr {($strip_count - 1) * $strip_pitch + 0.69}]
set res_x [expr {$res_core / 2 + 0.83}]
place XRES sky130_fd_pr__res_xhigh_po_0p69 $res_x $res_y 0 w 0.69 l $strip_length nx $strip_count m 1 \
    guard 1 viagl 0 viagr 0 viagt 0 viagb 0
set first_x [expr {$res_x - ($strip_count - 1) * $strip_pitch / 2}]

set centre [expr {($strip_count - 1) / 2.0}]
dict for {name count} $counts {
    set sum 0
    foreach index [lsearch -all $strips $name] {set sum [expr {$sum + $index}]}
    puts [format "erdo_bgr %s: %d strips, centre %+.2f strips from the array's" $name $count \
        [expr {$sum / double($count) - $centre}]]
}

# Series chains
# A chain runs along its strips from left to right and turns at alternate ends, so the
# links of one chain on one side never overlap and one track a side holds them all. Every
# chain starts at the top with its signal end.
set head [expr {$body_end + 1.43}]
set ring_edge [expr {$body_end + 2.81}]
array set chain_ends {
    R1 {VB VE2}
    R2A {VA VSS}
    R2B {VB VSS}
    R3 {VBG VSS}
}

proc strip_x {index} {
    global first_x strip_pitch
    return [expr {$first_x + $index * $strip_pitch}]
}

proc strip_end {index side net track {tie 0}} {
    global res_y head ring_edge
    set x [strip_x $index]
    connect $net $track $x [expr {$res_y + $side * $head}]
    if {$tie} {ring_tie $x [expr {$res_y + $side * $ring_edge}] $side}
}

# A signal end that lands on the lower side rises to the band on metal3 over the strips,
# from a foot below the lower tracks.
proc riser {index net} {
    global res_y head track_y riser_foot
    set x [strip_x $index]
    set up [expr {$x + 0.585}]
    stub $net $x [expr {$res_y - $head}] [expr {$riser_foot - 0.21}]
    square via1 $x $riser_foot 0.16
    rect metal2 [expr {$x - 0.21}] [expr {$riser_foot - 0.2}] [expr {$up + 0.2}] [expr {$riser_foot + 0.2}]
    square via2 $up $riser_foot 0.2
    rect metal3 [expr {$up - 0.25}] [expr {$riser_foot - 0.25}] [expr {$up + 0.25}] [expr {$track_y($net) + 0.25}]
    square via2 $up $track_y($net) 0.2
    land $net $net $up 0
}

foreach name {R1 R2A R2B R3} {
    set indices [lsearch -all $strips $name]
    set count [llength $indices]
    lassign $chain_ends($name) start finish
    for {set k 0} {$k < $count} {incr k} {
        set index [lindex $indices $k]
        foreach j [list $k [expr {$k + 1}]] {
            set side [expr {$j % 2 == 0 ? 1 : -1}]
            set suffix [expr {$side > 0 ? "top" : "bot"}]
            if {$j == 0} {
                strip_end $index 1 $start $start
            } elseif {$j == $count} {
                if {$finish eq "VSS"} {
                    strip_end $index $side VSS [expr {$side > 0 ? "VSS" : "VSSB"}]
                } elseif {$side > 0} {
                    strip_end $index 1 $finish $finish
                } else {
                    riser $index $finish
                }
            } else {
                strip_end $index $side ${name}_$j ${name}_$suffix
            }
        }
    }
}

# Dummy strips have both ends on VSS and tie the guard ring on their way. Metal1 links at
# both ends of the array join the lower VSS track to the band's.
foreach index [lsearch -all $strips dummy] {
    strip_end $index 1 VSS VSS 1
    strip_end $index -1 VSS VSSB 1
}
foreach x [list [expr {$first_x - 0.85}] [expr {[strip_x [expr {$strip_count - 1}]] + 0.85}]] {
    stub VSS $x [expr {$track_y(VSSB) - 0.21}] [expr {$track_y(VSS) + 0.21}]
    land VSS VSSB $x
    land VSS VSS $x
}

# PNP array
# Q1 sits in the centre of a 5 x 5 array of abutted kit cells, the eight Q2 around it and 16
# dummies outside. Neighbouring collector rings stand 0.26 um apart, under the 0.27 um tap
# spacing, so the gaps between cells are filled with tap. Every base is tied to its own
# collector ring with li, every dummy emitter to the ring at the array's edge.
set cell 3.98
set pnp_x [expr {1.0 + 2.5 * $cell}]
set pnp_y $row_y
set pnp_x0 [expr {$pnp_x - 2.5 * $cell}]
set pnp_y0 [expr {$pnp_y - 2.5 * $cell}]
set q2_names {A B C D E F G H}
set dummy_count 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set x0 [expr {$pnp_x0 + $col * $cell}]
        set y0 [expr {$pnp_y0 + $row * $cell}]
        set ring [expr {max(abs($row - 2), abs($col - 2))}]
        if {$ring == 0} {
            set name XQ1
        } elseif {$ring == 1} {
            set name XQ2[lindex $q2_names 0]
            set q2_names [lrange $q2_names 1 end]
        } else {
            set name XQD[incr dummy_count]
        }
        place $name sky130_fd_pr__pnp_05v5_W0p68L0p68 [expr {$x0 + $cell / 2}] [expr {$y0 + $cell / 2}] 0
        rect locali [expr {$x0 + 0.635}] [expr {$y0 + 1.8}] [expr {$x0 + 0.945}] [expr {$y0 + 2.2}]
        if {$ring == 2} {
            set mx [expr {$x0 + 1.99}]
            set my [expr {$y0 + 1.99}]
            if {$row == 0} {
                set my [expr {$y0 + 0.385}]
            } elseif {$row == 4} {
                set my [expr {$y0 + 3.595}]
            } elseif {$col == 0} {
                set mx [expr {$x0 + 0.385}]
            } else {
                set mx [expr {$x0 + 3.595}]
            }
            rect metal1 [expr {min($mx, $x0 + 1.99) - 0.17}] [expr {min($my, $y0 + 1.99) - 0.17}] \
                [expr {max($mx, $x0 + 1.99) + 0.17}] [expr {max($my, $y0 + 1.99) + 0.17}]
            square viali $mx $my 0.085
        }
    }
}
for {set k 1} {$k < 5} {incr k} {
    set edge_x [expr {$pnp_x0 + $k * $cell}]
    set edge_y [expr {$pnp_y0 + $k * $cell}]
    rect psubdiff [expr {$edge_x - 0.2}] [expr {$pnp_y0 + 0.13}] [expr {$edge_x + 0.2}] [expr {$pnp_y0 + 5 * $cell - 0.13}]
    rect psubdiff [expr {$pnp_x0 + 0.13}] [expr {$edge_y - 0.2}] [expr {$pnp_x0 + 5 * $cell - 0.13}] [expr {$edge_y + 0.2}]
}

# Q2 emitters on a metal1 square through the inner ring; Q1 and the square leave on metal2
# along cell edges, between the dummies' ties, and drop to the band below the array.
set c $cell
foreach {x1 y1 x2 y2} [list -$c -$c $c -$c  -$c $c $c $c  -$c -$c -$c $c  $c -$c $c $c] {
    rect metal1 [expr {$pnp_x + $x1 - 0.2}] [expr {$pnp_y + $y1 - 0.2}] \
        [expr {$pnp_x + $x2 + 0.2}] [expr {$pnp_y + $y2 + 0.2}]
}
set pnp_foot [expr {$pnp_y0 - 0.15}]
foreach {net x y} [list VA [expr {$pnp_x + $cell / 2}] $pnp_y VE2 [expr {$pnp_x - $cell / 2}] [expr {$pnp_y - $cell}]] {
    if {$net eq "VA"} {
        square via1 $pnp_x $pnp_y 0.16
        rect metal2 [expr {$pnp_x - 0.16}] [expr {$pnp_y - 0.16}] [expr {$x + 0.16}] [expr {$pnp_y + 0.16}]
    } else {
        square via1 $x $y 0.16
    }
    rect metal2 [expr {$x - 0.16}] [expr {$pnp_foot - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    square via1 $x $pnp_foot 0.16
    connect $net $net $x [expr {$pnp_foot + 0.21}]
}
connect VSS VSS $pnp_x [expr {$pnp_y0 + 0.385}]

# Device row
# The n-channel start-up devices, the small p-channel ones, then the long p-channel ones
# and the mirror in one n-well. Mirror columns from the left, with a dummy at each end:
#   A B C B A C C B A C A B
# Each branch's centre falls on the middle, and B is A's mirror image in place and in series
# order, so VA and VB are wired alike. Dummies tie gate, source and drain to the ring.
set x [expr {$pnp_x0 + 5 * $cell + 2.0}]
set x [device XMS6 nfet_01v8 0.42 18 $x]
set x [device XMS3 nfet_01v8 1 1 $x]
set x [device XMI1 nfet_01v8 0.42 0.5 $x]
set x [expr {$x + 1.2}]
set x [device XMI2 pfet_01v8 0.84 0.5 $x]
set x [device XMD1 pfet_01v8 2 0.5 $x]
set x [device XMS2 pfet_01v8 0.42 1 $x]
set x [device XMS5 pfet_01v8 0.42 1 $x]
set x [device XMS1B pfet_01v8 0.42 18 $x]
set x [device XMS1A pfet_01v8 0.42 18 $x]
set x [device XMDL pfet_01v8 6 18 $x]
set pattern {A B C B A C C B A C A B}
array set branch_order {A {0 4 8 10} B {11 7 3 1} C {2 5 6 9}}
set mirror {}
for {set column 0} {$column < [llength $pattern]} {incr column} {
    set branch [lindex $pattern $column]
    set index [lsearch $branch_order($branch) $column]
    set name XM$branch[expr {$index + 1}]
    set x [device $name pfet_01v8 6 18 $x]
    lappend mirror $name
}
set x [device XMDR pfet_01v8 6 18 $x]

set previous ""
foreach name [concat XMS6 XMS3 XMI1 - XMI2 XMD1 XMS2 XMS5 XMS1B XMS1A XMDL $mirror XMDR] {
    if {$previous ne "" && $previous ne "-" && $name ne "-"} {join_rings $previous $name}
    set previous $name
}

foreach name {XMDL XMDR} {
    terminal_to_ring $name 1
    terminal_to_ring $name -1
    gate_to_ring $name
}

# start-up and enable devices
drain XMS6 NS NS
drain XMS6 VA VA
gate XMS6 X X
drain XMS3 X X
drain XMS3 VSS VSS 1
gate XMS3 VB VB
drain XMI1 ENB ENB
drain XMI1 VSS VSS 1
gate XMI1 EN EN
drain XMI2 ENB ENB
drain XMI2 VDD VDD 1
gate XMI2 EN EN
drain XMD1 VG VG
drain XMD1 VDD VDD 1
gate XMD1 EN EN
drain XMS2 X X
drain XMS2 VDD VDD 1
gate XMS2 EN EN
drain XMS5 NS NS
drain XMS5 VDD VDD 1
gate XMS5 ENB ENB
drain XMS1B X X
drain XMS1B NX NX
drain XMS1A NX NX
terminal_to_ring XMS1A 1
gate XMS1A VG VG

# mirror branches, each VDD, two upper links, one lower link, then its output
foreach {branch output} {A VA B VB C VBG} {
    set ends [list VDD NM${branch}1 NM${branch}2 NM${branch}3 $output]
    for {set k 0} {$k < 4} {incr k} {
        set name XM$branch[expr {$k + 1}]
        foreach j [list $k [expr {$k + 1}]] {
            set net [lindex $ends $j]
            if {$j == 0} {
                drain $name VDD VDD 1
            } elseif {$j == 4} {
                drain $name $output $output
            } elseif {$j % 2 == 1} {
                drain $name $net mirror_[string tolower $branch]
            } else {
                drain $name $net $net
            }
        }
    }
}

# VG runs on metal2 along the middle of the row, with a via on every gate contact of the
# mirror and of XMS1A and XMS1B.
set vg_x {}
foreach name [concat XMS1B XMS1A $mirror] {
    foreach offset [list [expr {-([dev $name g1] + [dev $name g2]) / 2 + 2 * [dev $name cx]}] \
                         [expr {([dev $name g1] + [dev $name g2]) / 2}]] {
        square via1 $offset $row_y 0.16
        lappend vg_x $offset
    }
}
rect metal2 [expr {[tcl::mathfunc::min {*}$vg_x] - 0.21}] [expr {$row_y - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$vg_x] + 0.21}] [expr {$row_y + 0.2}]

# Tracks
# Each net's piece of a track spans its own vias; the ports reach the left edge.
foreach net {VDD VSS EN VG VA VB VBG} {set reach($net) 0.0}
foreach {track y} [array get track_y] {
    if {![info exists track_nets($track)]} continue
    set pieces {}
    foreach net $track_nets($track) {
        set xs $track_x($track,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
        if {[info exists reach($net)] && $track eq $net} {set x1 $reach($net)}
        foreach piece $pieces {
            lassign $piece other o1 o2
            if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {error "track $track: $net overlaps $other"}
        }
        lappend pieces [list $net $x1 $x2]
        rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    }
}

# checks: no two stubs of different nets within metal1 spacing
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] net x1 y1 x2 y2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] other u1 v1 u2 v2
        if {$net eq $other} continue
        if {$x1 < $u2 + 0.14 && $u1 < $x2 + 0.14 && $y1 < $v2 + 0.14 && $v1 < $y2 + 0.14} {
            error "stubs of $net and $other collide near [format %.2f,%.2f $x1 $y1]"
        }
    }
}

# ports, in the schematic's order
set port_index 0
foreach {net track} {VDD VDD VSS VSS EN EN VG VG VA VA VB VB VBG VBG} {
    set y $track_y($track)
    pin $net metal2 [incr port_index] 0.0 [expr {$y - 0.16}] 1.0 [expr {$y + 0.16}]
}

# inner nets that benches probe, labelled where their tracks begin
foreach net {VE2 X} {
    set x [tcl::mathfunc::min {*}$track_x($net,$net)]
    box [um [expr {$x - 0.16}]] [um [expr {$track_y($net) - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$track_y($net) + 0.16}]]
    label $net c metal2
}

# output
select top cell
puts "erdo_bgr size [box size]"
file mkdir $out_dir
gds write $out_dir/erdo_bgr.gds
quit -noprompt
