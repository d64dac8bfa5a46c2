# first biquad layout

# subcells, drawn by layout/gm_input.tcl, layout/gm_unit.tcl, layout/cmfb.tcl and layout/cap_bank.tcl
set unit_cell gm_unit
set input_cell gm_input
set cmfb1_cell cmfb_1p26
set cmfb2_cell cmfb_1p42
set bank1_cell cap_bank_node1
set bank2_cell cap_bank_node2

# dummy gate loads on node 1 from circuits/biquad1.sp, finger width and count
set dummy_w 0.68
set dummy_l 0.36
set dummy_fingers 66

# series resistors between node 1 and its dummy gates, from circuits/biquad1.sp
set res_w 0.5
set res_l 6.46

# buffer input replica plates from circuits/biquad1.sp
set replica_w 3.0
set replica_l 3.0

# floorplan in um
set row_gap 2.0
set line_pitch 1.0
set line_width 0.4

set project [pwd]
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force biquad1.mag

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Stack vias from metal$from up to metal$to. Each pad is long in x, which keeps
# the minimum metal area and still clears a neighbouring track at 0.45 um pitch.
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    }
}

proc outline {cell} {
    load $cell
    units microns
    select top cell
    return [box values]
}

# Return the centre of a port label, or of an instance, in the cell's coordinates.
proc where {cell what {kind label}} {
    load $cell
    units microns
    if {$kind eq "label"} {findlabel $what} else {select cell $what}
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc place {cell x y} {
    box position $x $y
    getcell $cell child 0 0
}

# metal4 line of a net in the channel, and the heights at which it is tapped
proc line {net} {
    return $::line_x($net)
}

proc tap {net y} {
    lappend ::line_reach($net) $y
}

# Run a horizontal wire on metal$m from x1 to the line of net, and drop onto it.
proc to_line {net m x1 y {width 0.2}} {
    set x2 [line $net]
    set h [expr {$width / 2.0}]
    rect metal$m [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.3}] [expr {$y + $h}]
    stack $x2 $y $m 4
    tap $net $y
}

# outlines and pins of the subcells
set unit_box [outline $unit_cell]
set unit_width [lindex $unit_box 2]
foreach net {inp inn vreg vwell vss outp outn} {
    set unit_pin($net) [where $unit_cell $net]
}

set input_box [outline $input_cell]
foreach net {inp inn outp outn vreg vwell vss} {
    set input_pin($net) [where $input_cell $net]
}
foreach cell [list $cmfb1_cell $cmfb2_cell] {
    set cmfb_box($cell) [outline $cell]
    foreach net {sp sn p n vreg vwell vss} {
        set cmfb_pin($cell,$net) [where $cell $net]
    }
}
foreach cell [list $bank1_cell $bank2_cell] {
    set bank_box($cell) [outline $cell]
    foreach net {p n vss t0 t1 t2 t3 t4} {
        set bank_pin($cell,$net) [where $cell $net]
    }
}

# dummy gate load, gates bridged on top and every diffusion contact on vreg
box values 0 0 0 0
set dummy [magic::gencell_makecell sg13g2::sg13_lv_pmos w $dummy_w l $dummy_l nf $dummy_fingers \
    m 1 guard 0 topc 1 botc 0 conn_gates 1]
set dummy_box [outline $dummy]
lassign [where $dummy D0] dummy_first dummy_sd
set dummy_pitch [expr {[lindex [where $dummy S1] 0] - $dummy_first}]
set dummy_last [expr {$dummy_first + $dummy_fingers * $dummy_pitch}]
set dummy_gate [lindex [where $dummy G] 1]

# Take the series resistor back from GDS with EXTBlock added, read-only so that the marker stays.
box values 0 0 0 0
set generated [magic::gencell_makecell sg13g2::rppd w $res_w l $res_l guard 0 bar 0]
lassign [where $generated R1] res_top_x res_top
lassign [where $generated R2] res_bottom_x res_bottom
set res_box [outline $generated]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
load $generated
gds write rppd_dummy_raw.gds
puts [exec $python $project/layout/extblock.py rppd_dummy_raw.gds rppd_dummy.gds rppd_dummy]
gds readonly true
gds read [file normalize rppd_dummy.gds]
gds readonly false
set resistor rppd_dummy

# The replica plate is generated before the top cell is opened, which then stays
# the edit cell, so no paint can land in a subcell.
box values 0 0 0 0
set replica [magic::gencell_makecell sg13g2::cap_cmim w $replica_w l $replica_l]
load biquad1
units microns
box values 0 0 0 0

# Channel lines between the active column and the banks. Supply lines sit
# between the node lines to cut the coupling across each node pair, and each
# n line lies left of its p line, which the bank top-plate runs rely on.
set x_channel [expr {$unit_width + 1.5}]
set i 0
foreach net {n1n vss n1p vreg outn vwell outp t4 t3 t2 t1 t0} {
    set line_x($net) [expr {$x_channel + $i * $line_pitch}]
    incr i
}
set x_bank [expr {$line_x(t0) + 1.5}]

# Stack the active cells, input stage at the bottom and node 2 at the top, each against
# the channel, so that no node pair runs across the column.
set rows [list \
    input $input_cell {} \
    cmfb1 $cmfb1_cell {n1p n1n} \
    dummy dummy {n1p n1n} \
    fb $unit_cell {outn outp n1p n1n} \
    int2 $unit_cell {n1p n1n outp outn} \
    damp1 $unit_cell {outn outp outp outn} \
    damp2 $unit_cell {outn outp outp outn} \
    cmfb2 $cmfb2_cell {outp outn}]
set y 0.0
lassign $dummy_box dx1 dy1 dx2 dy2
set dummy_height [expr {1.2 - 2 * $dy1 + 2 * $dy2 + 0.6 + 0.5}]
set dummy_height [expr {max($dummy_height, 0.9 - $res_bottom + [lindex $res_box 3] + 1.2 - $row_gap)}]
foreach {name cell nets} $rows {
    if {$cell eq "dummy"} {
        set row_y($name) $y
        set y [expr {$y + $dummy_height + $row_gap}]
        continue
    }
    switch $cell [list $unit_cell {set b $unit_box} $input_cell {set b $input_box} default {set b $cmfb_box($cell)}]
    set oy [expr {$y - [lindex $b 1]}]
    set ox [expr {$unit_width - [lindex $b 2]}]
    place $cell $ox $oy
    set row_x($name) $ox
    set row_y($name) $oy
    set y [expr {$oy + [lindex $b 3] + $row_gap}]
}
set top_y [expr {$y - $row_gap}]

# wire the input stage
set oy $row_y(input)
set x_edge [expr {$row_x(input) + [lindex $input_box 2]}]
foreach {pin net} {outp n1p outn n1n} {
    to_line $net 3 [expr {$x_edge - 0.3}] [expr {$oy + [lindex $input_pin($pin) 1]}]
}
to_line vreg 3 [expr {$x_edge - 0.3}] [expr {$oy + [lindex $input_pin(vreg) 1]}]
foreach net {vss vwell} {
    set yy [expr {$oy + [lindex $input_pin($net) 1]}]
    rect metal1 [expr {$x_edge - 0.3}] [expr {$yy - 0.15}] [line $net] [expr {$yy + 0.15}]
    stack [line $net] $yy 1 4
    tap $net $yy
}

# wire the common-mode feedback cells, sense and drive on the same node pair
foreach {name cell nodes} [list cmfb1 $cmfb1_cell {n1p n1n} cmfb2 $cmfb2_cell {outp outn}] {
    set oy $row_y($name)
    set ox $row_x($name)
    set x_edge [expr {$ox + [lindex $cmfb_box($cell) 2]}]
    lassign $nodes node_p node_n
    foreach {pin net} [list sp $node_p p $node_p sn $node_n n $node_n vreg vreg] {
        to_line $net 3 [expr {$ox + 0.3}] [expr {$oy + [lindex $cmfb_pin($cell,$pin) 1]}]
    }
    foreach net {vss vwell} {
        set yy [expr {$oy + [lindex $cmfb_pin($cell,$net) 1]}]
        rect metal1 [expr {$x_edge - 0.3}] [expr {$yy - 0.15}] [line $net] [expr {$yy + 0.15}]
        stack [line $net] $yy 1 4
        tap $net $yy
    }
}

# Draw the dummy gate loads in their own strip of tuned well with a tap below.
set oy $row_y(dummy)
set x_dummy [expr {$unit_width - 0.5 - $dx2}]
set x_strip [expr {$x_dummy + $dx1 - 0.5}]
rect nsd $x_strip [expr {$oy + 0.3}] [expr {$x_dummy + $dx2}] [expr {$oy + 0.7}]
rect nsc [expr {$x_strip + 0.2}] [expr {$oy + 0.42}] [expr {$x_dummy + $dx2 - 0.2}] [expr {$oy + 0.58}]
rect metal1 $x_strip [expr {$oy + 0.35}] [line vwell] [expr {$oy + 0.65}]
stack [line vwell] [expr {$oy + 0.5}] 1 4
tap vwell [expr {$oy + 0.5}]
set yd [expr {$oy + 1.2 - $dy1}]
foreach net {n1p n1n} {
    place $dummy $x_dummy $yd
    rect metal2 [expr {$x_dummy + $dummy_first - 0.1}] [expr {$yd + $dummy_sd - 0.1}] \
        [expr {$x_dummy + $dummy_last + 0.1}] [expr {$yd + $dummy_sd + 0.1}]
    to_line vreg 2 [expr {$x_dummy + $dummy_last}] [expr {$yd + $dummy_sd}]
    set gate_y($net) [expr {$yd + $dummy_gate}]
    set yd [expr {$yd + $dy2 + 0.6 - $dy1}]
}
rect nwell [expr {$x_strip - 0.5}] $oy [expr {$x_dummy + $dx2 + 0.5}] [expr {$oy + $dummy_height}]

# Stand the two resistors left of the strip, off the tuned well. The generated heads
# carry their own Via1, so the wiring starts on metal2. Each one's gate end is
# the terminal nearer its dummy's gate bar, and its node end runs to the channel on
# metal3, one below the strip and one above it, so the two runs never meet.
set y_res [expr {$oy + 0.9 - $res_bottom}]
set x_res(n1p) [expr {$x_strip - 7.0}]
set x_res(n1n) [expr {$x_strip - 4.0}]
foreach {net gate_end node_end} [list n1p $res_bottom $res_top n1n $res_top $res_bottom] {
    set xr $x_res($net)
    place $resistor $xr $y_res
    set yg [expr {$y_res + $gate_end}]
    set yn [expr {$y_res + $node_end}]
    rect metal2 [expr {$xr - 0.13}] [expr {min($yg, $gate_y($net))}] [expr {$xr + 0.13}] [expr {max($yg, $gate_y($net))}]
    rect metal2 [expr {$xr - 0.13}] [expr {$gate_y($net) - 0.13}] [expr {$x_dummy + $dummy_first + 0.3}] [expr {$gate_y($net) + 0.13}]
    stack $xr $yn 2 3
    to_line $net 3 $xr $yn 0.26
}

# wire the transconductor units
# Every input, output and supply track of the unit reaches its right-hand edge.
foreach {name cell nets} $rows {
    if {$cell ne $unit_cell} continue
    set oy $row_y($name)
    lassign $nets in_p in_n out_p out_n
    to_line $in_p 2 [expr {$unit_width - 0.3}] [expr {$oy + [lindex $unit_pin(inp) 1]}] 0.26
    to_line $in_n 2 [expr {$unit_width - 0.3}] [expr {$oy + [lindex $unit_pin(inn) 1]}] 0.26
    to_line vreg 2 [expr {$unit_width - 0.3}] [expr {$oy + [lindex $unit_pin(vreg) 1]}] 0.26
    to_line $out_p 2 [expr {$unit_width - 0.3}] [expr {$oy + [lindex $unit_pin(outp) 1]}] 0.26
    to_line $out_n 2 [expr {$unit_width - 0.3}] [expr {$oy + [lindex $unit_pin(outn) 1]}] 0.26
    foreach net {vss vwell} {
        set yy [expr {$oy + [lindex $unit_pin($net) 1]}]
        rect metal1 [expr {$unit_width - 0.3}] [expr {$yy - 0.3}] [line $net] [expr {$yy + 0.3}]
        stack [line $net] $yy 1 4
        tap $net $yy
    }
}

# Place the banks beside their nodes, bank 1 low and bank 2 high.
set line_top [expr {$top_y + 0.5}]
set bank_y($bank1_cell) [expr {$row_y(input) - [lindex $bank_box($bank1_cell) 1]}]
set bank_y($bank2_cell) [expr {$top_y - [lindex $bank_box($bank2_cell) 3]}]
foreach {cell node_p node_n} [list $bank1_cell n1p n1n $bank2_cell outp outn] {
    set oy $bank_y($cell)
    place $cell $x_bank $oy

    # Top plates rise above the bank on metal5, which no channel stub uses, and
    # cross to their lines at two heights so that the p and n runs never meet.
    lassign $bank_pin($cell,p) px py
    lassign $bank_pin($cell,n) nx ny
    foreach {net x rise} [list $node_p [expr {$x_bank + $px}] 1.5 $node_n [expr {$x_bank + $nx}] 3.0] {
        set y0 [expr {$oy + $py}]
        set y1 [expr {$y0 + $rise}]
        rect metal5 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        rect metal5 [expr {[line $net] - 0.3}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        rect via4 [expr {[line $net] - 0.12}] [expr {$y1 - 0.12}] [expr {[line $net] + 0.12}] [expr {$y1 + 0.12}]
        tap $net $y1
        set line_top [expr {max($line_top, $y1 + 0.5)}]
    }

    # trim tracks and substrate rail
    foreach bit {t0 t1 t2 t3 t4} {
        to_line $bit 2 [expr {$x_bank + 0.3}] [expr {$oy + [lindex $bank_pin($cell,$bit) 1]}] 0.24
    }
    # Take the substrate rail up at the bank's edge and across on metal5, which no
    # stub in the channel uses at this height.
    set yy [expr {$oy + [lindex $bank_pin($cell,vss) 1]}]
    stack [expr {$x_bank + 0.4}] $yy 1 4
    rect metal5 [expr {[line vss] - 0.3}] [expr {$yy - 0.2}] [expr {$x_bank + 0.7}] [expr {$yy + 0.2}]
    rect via4 [expr {[line vss] - 0.12}] [expr {$yy - 0.12}] [expr {[line vss] + 0.12}] [expr {$yy + 0.12}]
    tap vss $yy
    rect via4 [expr {$x_bank + 0.28}] [expr {$yy - 0.12}] [expr {$x_bank + 0.52}] [expr {$yy + 0.12}]
}


# buffer input replicas between the banks, on node 1 only
# Each top plate reaches its line on TopMetal1 and TopVia1. The bottom plates share
# a metal5 spine that drops to the vss line below the lowest replica.
set replica_nets {n1p n1n}
set y_low [expr {$bank_y($bank1_cell) + [lindex $bank_box($bank1_cell) 3] + 6.0}]
set x_replica [expr {$x_bank + 8.0}]
set i 0
foreach net $replica_nets {
    set yc [expr {$y_low + 2.0 + $i * 6.0}]
    place $replica $x_replica $yc
    set yt [expr {$yc + 0.3}]
    rect metal6 [expr {[line $net] - 0.82}] [expr {$yt - 0.82}] $x_replica [expr {$yt + 0.82}]
    rect metal5 [expr {[line $net] - 0.8}] [expr {$yt - 0.8}] [expr {[line $net] + 0.8}] [expr {$yt + 0.8}]
    rect via5 [expr {[line $net] - 0.4}] [expr {$yt - 0.4}] [expr {[line $net] + 0.4}] [expr {$yt + 0.4}]
    rect via4 [expr {[line $net] - 0.12}] [expr {$yt - 0.12}] [expr {[line $net] + 0.12}] [expr {$yt + 0.12}]
    tap $net $yt
    incr i
}
set spine [expr {$x_replica + $replica_w / 2.0 + 0.8}]
rect metal5 [expr {$x_replica - 0.5}] [expr {$y_low - 1.5}] [expr {$spine + 0.5}] [expr {$y_low - 0.5}]
rect metal5 [expr {$spine - 0.5}] [expr {$y_low - 1.5}] [expr {$spine + 0.5}] [expr {$y_low + 2.0 + ([llength $replica_nets] - 1) * 6.0}]
rect metal5 [expr {[line vss] - 0.3}] [expr {$y_low - 1.5}] [expr {$x_replica - 0.5}] [expr {$y_low - 0.5}]
rect via4 [expr {[line vss] - 0.12}] [expr {$y_low - 1.12}] [expr {[line vss] + 0.12}] [expr {$y_low - 0.88}]
tap vss [expr {$y_low - 1.0}]

# Draw each channel line only between its lowest and highest taps, and the port lines
# on to the top edge for their labels.
set h [expr {$line_width / 2.0}]
set port_nets {outp outn t4 t3 t2 t1 t0 vreg vwell vss}
foreach net [array names line_x] {
    set low [expr {[tcl::mathfunc::min {*}$line_reach($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$line_reach($net)] + 0.3}]
    if {$net in $port_nets} { set high $line_top }
    rect metal4 [expr {$line_x($net) - $h}] $low [expr {$line_x($net) + $h}] $high
}

# ports
proc pin_label {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}
set oy $row_y(input)
foreach {net index} {inp 1 inn 2} {
    set yy [expr {$oy + [lindex $input_pin($net) 1]}]
    set xx [expr {$row_x(input) + [lindex $input_pin($net) 0]}]
    rect metal3 [expr {$xx - 0.3}] [expr {$yy - 0.1}] [expr {$xx + 0.5}] [expr {$yy + 0.1}]
    pin_label $net metal3 $xx $yy $index
}
set index 3
foreach net {outp outn t4 t3 t2 t1 t0 vreg vwell vss} {
    pin_label $net metal4 [line $net] [expr {$line_top - 0.2}] $index
    incr index
}

select top cell
puts "biquad1 bbox [box values]"
save biquad1
writeall force $replica $dummy $resistor
gds write biquad1.gds
quit -noprompt
