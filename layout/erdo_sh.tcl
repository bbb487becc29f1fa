# erdo_sh layout: sample and share switches and the sample filter's strips beside a 6 x 2 MIM array (Cs and Ch)

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
source [file join [file dirname [info script]] place.tcl]

drc off
cellname rename (UNNAMED) erdo_sh
load erdo_sh

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Switches and inverters are turned so that the gate contact faces away from the array
# (+x) and both diffusion terminals can leave towards it (-x).
proc mos {name device w cx cy} {
    place $name sky130_fd_pr__$device $cx $cy 90 w $w l 0.15 nf 1 \
        topc 1 botc 0 viagl 100 viagr 100
}

proc pin {name layer index x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc tag {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# MIM array
# Units 22.21 um square on a 24.07 um by 23.05 um pitch (capm.2a spacing between rows). Cs is
# column 5, next to the switches. A 2 um dummy at each row end gives every unit a capm
# neighbour on both sides, so Cs and Ch units all see the same edges.
set unit 22.21
set pitch_x 24.07
set pitch_y 23.05
set dummy_w 3.86
set cap_h 22.61
set columns 6
set array_x1 [expr {$dummy_w + $columns * $pitch_x}]
set array_x2 [expr {$array_x1 + $dummy_w}]
set gap_y [expr {$cap_h + ($pitch_y - $cap_h) / 2}]

for {set row 0} {$row < 2} {incr row} {
    set cy [expr {$cap_h / 2 + $row * $pitch_y}]
    foreach {side cx} [list left [expr {$dummy_w / 2}] right [expr {$array_x1 + $dummy_w / 2}]] {
        place dummy_${side}_$row sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 w 2.0 l $unit
        # dummy top plate tied to its own bottom plate contact strip
        rect metal4 [expr {$cx - 0.2}] [expr {$cy - 3}] [expr {$cx + 1.6}] [expr {$cy + 3}]
    }
    for {set col 0} {$col < $columns} {incr col} {
        set cx [expr {$dummy_w + $pitch_x * ($col + 0.5)}]
        if {$col == 5} {set name Csample[expr {$row + 1}]} else {set name Chold[expr {$row * 5 + $col + 1}]}
        place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 w $unit l $unit
    }
}

# bottom plates, one met3 sheet on VSS
rect metal3 0 0 [expr {$array_x2 + 0.66}] [expr {$pitch_y + $cap_h}]

# top plates
# Each column joins its two units across the row gap; the Ch columns reach the VREF bus above
# the array, and the Cs column leaves on met5 through the row gap, over its own contact strip.
set bus_y1 46.1
set bus_y2 47.6
for {set col 0} {$col < $columns} {incr col} {
    set plate_x [expr {$dummy_w + $pitch_x * ($col + 0.5) - 0.73}]
    rect metal4 [expr {$plate_x - 2}] [expr {$gap_y - 0.83}] [expr {$plate_x + 2}] [expr {$gap_y + 0.83}]
    if {$col < 5} {
        rect metal4 [expr {$plate_x - 2}] 45.0 [expr {$plate_x + 2}] $bus_y2
    } else {
        set vs_plate_x $plate_x
    }
}

# Switch area
# Every vertical run is met2 and every horizontal one met1, except the SAMP and SHARE feeds,
# which cross their inverters on met2, and the two tracks along the lower edge to the filter.
# Columns from the array outwards: VSS, VREF (VBUF below the switches), VS, VBUF_F, VDD, then
# the devices, then the gate columns and the inverters, then the bypass's SHARE and SHARE_B
# feeds. The clocked nets never come left of the switch devices.
set vss_x {152.1 152.8}
set vref_x {153.2 153.7}
set vbuf_x $vref_x
set vs_x {154.1 154.6}
set filter_x {155.0 155.5}
set vdd_x {155.9 156.6}
set gate_x {160.6 161.1}
set gate_b_x {161.5 162.0}
set joiner_x {165.1 165.7}
set share_x {166.3 166.8}
set share_b_x {167.2 167.7}
set switch_x 158.6
set inverter_x 163.6

proc column {layer xs y1 y2} {
    rect $layer [lindex $xs 0] $y1 [lindex $xs 1] $y2
}

proc span {xs y1 y2} {return [list [lindex $xs 0] $y1 [lindex $xs 1] $y2]}
proc inset {xs y1 y2} {return [list [expr {[lindex $xs 0] + 0.05}] $y1 [expr {[lindex $xs 1] - 0.05}] $y2]}

# via1 across a column, from y1 to y2
proc via {xs y1 y2} {
    rect via1 [expr {[lindex $xs 0] + 0.1}] $y1 [expr {[lindex $xs 1] - 0.1}] $y2
}

# Device outline after the turn, relative to its centre: terminal left and right edges,
# gate contact left edge, guard ring bar half length.
array set outline {
    nfet_01v8,0.42 {-0.365 0.055 0.215 0.815}
    pfet_01v8,0.42 {-0.39 0.03 0.235 0.84}
    pfet_01v8,1.68 {-1.02 0.66 0.865 1.47}
    nfet_01v8,1.68 {-0.995 0.685 0.845 1.445}
}

proc edge {device w cx index} {
    global outline
    return [expr {$cx + [lindex $outline($device,$w) $index]}]
}

# A terminal (top or bottom diffusion) taken left to a column, with a via pad on it
proc terminal {device w cx cy side xs} {
    if {$side eq "top"} {set s 1} else {set s -1}
    set x1 [lindex $xs 0]
    set inner [expr {$cy + $s * 0.105}]
    rect metal1 $x1 [expr {min($inner, $cy + $s * 0.335)}] [edge $device $w $cx 1] [expr {max($inner, $cy + $s * 0.335)}]
    rect metal1 $x1 [expr {min($inner, $cy + $s * 0.455)}] [lindex $xs 1] [expr {max($inner, $cy + $s * 0.455)}]
    via $xs [expr {min($cy + $s * 0.13, $cy + $s * 0.43)}] [expr {max($cy + $s * 0.13, $cy + $s * 0.43)}]
}

# A terminal tied to the guard ring bar on the same side (inverter sources)
proc source {device w cx cy side} {
    if {$side eq "top"} {set s 1} else {set s -1}
    rect metal1 [edge $device $w $cx 0] [expr {min($cy + $s * 0.105, $cy + $s * 0.905)}] \
        [edge $device $w $cx 1] [expr {max($cy + $s * 0.105, $cy + $s * 0.905)}]
}

# The gate contact taken right to x2
proc gate {device w cx cy x2} {
    rect metal1 [edge $device $w $cx 2] [expr {$cy - 0.145}] $x2 [expr {$cy + 0.145}]
}

# A guard ring bar drawn out from x1 to the right end of the row, with a via at the rail
proc rail {cy side x1 x2 xs} {
    if {$side eq "top"} {set s 1} else {set s -1}
    set y1 [expr {min($cy + $s * 0.64, $cy + $s * 0.95)}]
    set y2 [expr {max($cy + $s * 0.64, $cy + $s * 0.95)}]
    rect metal1 $x1 $y1 $x2 $y2
    via $xs [expr {$y1 + 0.015}] [expr {$y2 - 0.015}]
}

set row_a 43.5
set row_b 40.0
set row_c 37.0
set row_d 33.5
set row_e 30.0
set row_f 26.5

# share pair and its inverter
mos XMshare_p pfet_01v8 0.42 $switch_x $row_a
mos XMshare_inv_p pfet_01v8 0.42 $inverter_x $row_a
mos XMshare_n nfet_01v8 0.42 $switch_x $row_b
mos XMshare_inv_n nfet_01v8 0.42 $inverter_x $row_b

terminal pfet_01v8 0.42 $switch_x $row_a top $vref_x
terminal pfet_01v8 0.42 $switch_x $row_a bottom $vs_x
terminal nfet_01v8 0.42 $switch_x $row_b top $vref_x
terminal nfet_01v8 0.42 $switch_x $row_b bottom $vs_x

gate pfet_01v8 0.42 $switch_x $row_a [lindex $gate_b_x 1]
via $gate_b_x [expr {$row_a - 0.145}] [expr {$row_a + 0.145}]
terminal pfet_01v8 0.42 $inverter_x $row_a bottom $gate_b_x
source pfet_01v8 0.42 $inverter_x $row_a top
terminal nfet_01v8 0.42 $inverter_x $row_b top $gate_b_x
source nfet_01v8 0.42 $inverter_x $row_b bottom
column metal2 $gate_b_x [expr {$row_b + 0.105}] [expr {$row_a + 0.2}]

gate nfet_01v8 0.42 $switch_x $row_b [lindex $gate_x 1]
via $gate_x [expr {$row_b - 0.145}] [expr {$row_b + 0.145}]
column metal2 $gate_x [expr {$row_b - 0.55}] [expr {$row_b + 0.2}]
rect metal2 [lindex $gate_x 0] [expr {$row_b - 0.55}] [lindex $share_x 1] [expr {$row_b - 0.25}]
via $joiner_x [expr {$row_b - 0.55}] [expr {$row_b - 0.25}]
gate pfet_01v8 0.42 $inverter_x $row_a [lindex $joiner_x 0]
gate nfet_01v8 0.42 $inverter_x $row_b [lindex $joiner_x 0]
column metal1 $joiner_x [expr {$row_b - 0.6}] [expr {$row_a + 0.2}]

rail $row_a top [lindex $vdd_x 0] [edge pfet_01v8 0.42 $inverter_x 3] $vdd_x
rail $row_b bottom [lindex $vss_x 0] [edge nfet_01v8 0.42 $inverter_x 3] $vss_x

# sample pair and its inverter
mos XMsample_n nfet_01v8 0.42 $switch_x $row_c
mos XMsample_inv_n nfet_01v8 0.42 $inverter_x $row_c
mos XMsample_p pfet_01v8 1.68 $switch_x $row_d
mos XMsample_inv_p pfet_01v8 0.42 $inverter_x $row_d

terminal nfet_01v8 0.42 $switch_x $row_c top $vs_x
terminal nfet_01v8 0.42 $switch_x $row_c bottom $filter_x
terminal pfet_01v8 1.68 $switch_x $row_d top $vs_x
terminal pfet_01v8 1.68 $switch_x $row_d bottom $filter_x

gate pfet_01v8 1.68 $switch_x $row_d [lindex $gate_b_x 1]
via $gate_b_x [expr {$row_d - 0.145}] [expr {$row_d + 0.145}]
terminal pfet_01v8 0.42 $inverter_x $row_d top $gate_b_x
source pfet_01v8 0.42 $inverter_x $row_d bottom
terminal nfet_01v8 0.42 $inverter_x $row_c bottom $gate_b_x
source nfet_01v8 0.42 $inverter_x $row_c top
column metal2 $gate_b_x [expr {$row_d - 0.2}] [expr {$row_c - 0.105}]

gate nfet_01v8 0.42 $switch_x $row_c [lindex $gate_x 1]
via $gate_x [expr {$row_c - 0.145}] [expr {$row_c + 0.145}]
column metal2 $gate_x [expr {$row_c - 0.2}] [expr {$row_c + 0.55}]
rect metal2 [lindex $gate_x 0] [expr {$row_c + 0.25}] [lindex $joiner_x 1] [expr {$row_c + 0.55}]
via $joiner_x [expr {$row_c + 0.25}] [expr {$row_c + 0.55}]
gate pfet_01v8 0.42 $inverter_x $row_d [lindex $joiner_x 0]
gate nfet_01v8 0.42 $inverter_x $row_c [lindex $joiner_x 0]
column metal1 $joiner_x [expr {$row_d - 0.2}] [expr {$row_c + 0.6}]

rail $row_c top [lindex $vss_x 0] [edge nfet_01v8 0.42 $inverter_x 3] $vss_x
rail $row_d bottom [lindex $vdd_x 0] [edge pfet_01v8 0.42 $inverter_x 3] $vdd_x

# bypass pair
# Its gates take SHARE and SHARE_B from the share inverter on two columns right of the joiners.
mos XMbypass_n nfet_01v8 1.68 $switch_x $row_e
mos XMbypass_p pfet_01v8 1.68 $switch_x $row_f

terminal nfet_01v8 1.68 $switch_x $row_e top $filter_x
terminal nfet_01v8 1.68 $switch_x $row_e bottom $vbuf_x
terminal pfet_01v8 1.68 $switch_x $row_f top $vbuf_x
terminal pfet_01v8 1.68 $switch_x $row_f bottom $filter_x

gate nfet_01v8 1.68 $switch_x $row_e [lindex $share_x 1]
via $share_x [expr {$row_e - 0.145}] [expr {$row_e + 0.145}]
column metal2 $share_x [expr {$row_e - 0.2}] [expr {$row_b - 0.25}]

gate pfet_01v8 1.68 $switch_x $row_f [lindex $share_b_x 1]
via $share_b_x [expr {$row_f - 0.145}] [expr {$row_f + 0.145}]
column metal2 $share_b_x [expr {$row_f - 0.2}] [expr {$row_b + 1.85}]
rect metal2 [lindex $gate_b_x 0] [expr {$row_b + 1.55}] [lindex $share_b_x 1] [expr {$row_b + 1.85}]

rail $row_e bottom [lindex $vss_x 0] [edge nfet_01v8 1.68 $switch_x 3] $vss_x
rail $row_f bottom [lindex $vdd_x 0] [edge pfet_01v8 1.68 $switch_x 3] $vdd_x

# Sample filter
# One generator instance holds the 20 strips of 42 um, which fill the cell's height. The chain
# runs from the VBUF_F end at the lower head of the strip next to the switches and turns at
# alternate ends, so both of its ends are at the bottom and each link is a met1 bar across
# two neighbouring heads.
set strip_count 20
set strip_length 42
set strip_pitch 1.17
set first_x 169.2
set head_y 21.3
set head_h 1.4
set res_y [expr {47.6 - ($strip_length + 4.16) / 2}]
set res_x [expr {$first_x + ($strip_count - 1) * $strip_pitch / 2}]
place XRfilter sky130_fd_pr__res_xhigh_po_0p69 $res_x $res_y 0 w 0.69 l $strip_length nx $strip_count m 1 \
    guard 0 viagl 0 viagr 0 viagt 0 viagb 0

proc strip_x {index} {
    global first_x strip_pitch
    return [expr {$first_x + $index * $strip_pitch}]
}

for {set index 0} {$index < $strip_count - 1} {incr index} {
    if {$index % 2 == 0} {set y [expr {$res_y + $head_y}]} else {set y [expr {$res_y - $head_y - $head_h}]}
    rect metal1 [expr {[strip_x $index] - 0.295}] $y [expr {[strip_x [expr {$index + 1}]] + 0.295}] [expr {$y + $head_h}]
}

# the chain's ends, each dropped to its track along the lower edge
set low_head [expr {$res_y - $head_y - 0.7}]
set last_x [strip_x [expr {$strip_count - 1}]]
rect metal1 [expr {$first_x - 0.16}] 0.84 [expr {$first_x + 0.16}] $low_head
rect via1 [expr {$first_x - 0.16}] 0.84 [expr {$first_x + 0.16}] 1.16
rect metal2 [lindex $filter_x 0] 0.8 [expr {$first_x + 0.16}] 1.2
rect metal1 [expr {$last_x - 0.16}] 0.14 [expr {$last_x + 0.16}] $low_head
rect via1 [expr {$last_x - 0.16}] 0.14 [expr {$last_x + 0.16}] 0.46
rect metal2 [lindex $vbuf_x 0] 0.1 [expr {$last_x + 0.16}] 0.5

# VREF bus and its drop to met2
rect metal4 0 $bus_y1 [expr {[lindex $vref_x 1] + 0.05}] $bus_y2
rect metal3 {*}[span $vref_x 45.4 47.3]
rect via3 {*}[inset $vref_x 46.7 47.25]
rect via2 {*}[inset $vref_x 45.5 46.0]

# VS strap on met5 and its drop to met2
# via2, via3 and via4 are set side by side rather than stacked.
set vs_center [expr {([lindex $vs_x 0] + [lindex $vs_x 1]) / 2}]
rect via4 [expr {$vs_plate_x - 0.59}] [expr {$gap_y - 0.59}] [expr {$vs_plate_x + 0.59}] [expr {$gap_y + 0.59}]
rect metal5 [expr {$vs_plate_x - 0.8}] [expr {$gap_y - 0.8}] [expr {$vs_center + 0.95}] [expr {$gap_y + 0.8}]
rect metal4 [expr {$vs_center - 0.65}] [expr {$gap_y - 1.53}] [expr {$vs_center + 0.65}] [expr {$gap_y + 0.63}]
rect via4 [expr {$vs_center - 0.59}] [expr {$gap_y - 0.59}] [expr {$vs_center + 0.59}] [expr {$gap_y + 0.59}]
rect via3 {*}[inset $vs_x [expr {$gap_y - 1.43}] [expr {$gap_y - 0.93}]]
rect metal3 {*}[span $vs_x [expr {$gap_y - 2.33}] [expr {$gap_y - 0.83}]]
rect via2 {*}[inset $vs_x [expr {$gap_y - 2.23}] [expr {$gap_y - 1.73}]]

# analog columns
# VREF drops from its bus, VS rises from the met5 strap, VBUF and VBUF_F come up from their
# tracks along the lower edge.
column metal2 $vref_x [expr {$row_b + 0.105}] 46.05
column metal2 $vs_x [expr {$gap_y - 2.33}] [expr {$row_a - 0.105}]
column metal2 $filter_x 0.8 [expr {$row_c - 0.105}]
column metal2 $vbuf_x 0 [expr {$row_e - 0.105}]

# supplies
column metal2 $vdd_x [expr {$row_f - 0.95}] [expr {$row_a + 0.95}]
column metal2 $vss_x 1.0 [expr {$row_b - 0.64}]
rect via2 {*}[inset $vss_x 1.1 32.0]

# ports, in the schematic's order, and the inner nets that benches probe
pin VDD metal2 1 {*}[span $vdd_x [expr {$row_d - 0.5}] [expr {$row_a + 0.5}]]
pin VSS metal2 2 {*}[span $vss_x 1.0 30.0]
pin SAMP metal1 3 {*}[span $joiner_x [expr {$row_d - 0.2}] [expr {$row_c + 0.6}]]
pin SHARE metal1 4 {*}[span $joiner_x [expr {$row_b - 0.6}] [expr {$row_a + 0.2}]]
pin VBUF metal2 5 {*}[span $vbuf_x 0 1.0]
pin VREF metal4 6 0 $bus_y1 2.0 $bus_y2
tag VS metal2 {*}[span $vs_x 24.0 30.0]
tag VBUF_F metal2 {*}[span $filter_x 10.0 20.0]
tag SHARE_B metal2 {*}[span $gate_b_x [expr {$row_b + 0.5}] [expr {$row_a - 0.5}]]
tag SAMP_B metal2 {*}[span $gate_b_x [expr {$row_d + 0.5}] [expr {$row_c - 0.5}]]

# output
select top cell
puts "erdo_sh size [box size]"
file mkdir $out_dir
gds write $out_dir/erdo_sh.gds
quit -noprompt
