# input transconductor layout

# device sizes from circuits/gm_input.sp
set signal_nl 0.13
set signal_pl 0.75
set signal_n 0.268
set signal_p 2.01
set load_nl 1.2
set load_pl 1.2
set load_n 0.3
set load_p 0.6
set gain_nl 1.2
set gain_pl 1.2
set gain_n 0.3
set gain_p 0.6

# floorplan in um
set gap 0.45
set edge 1.2
set track 0.45

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force gm_input.mag
load gm_input
units microns
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Make one device cell and read its outline and terminal centres, so that
# placement follows the generator.
proc device {kind w l gate} {
    if {$gate eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    box values 0 0 0 0
    set name [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc gate_to_polycont 0.42]
    load $name
    units microns
    select top cell
    set info [dict create name $name bbox [box values] length $l]
    foreach label {D S G} {
        findlabel $label
        set b [box values]
        dict set info $label [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
            [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    }
    load gm_input
    units microns
    select top cell
    box values 0 0 0 0
    return $info
}

proc place {dev x y mirror} {
    box position $x $y
    if {$mirror} {
        getcell [dict get $dev name] h child 0 0
    } else {
        getcell [dict get $dev name] child 0 0
    }
    set pins {}
    foreach label {D S G} {
        lassign [dict get $dev $label] dx dy
        if {$mirror} {set dx [expr {-$dx}]}
        dict set pins $label [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $pins
}

# generate devices
foreach kind {signal load gain} {
    set dev(${kind}_n) [device sg13_lv_nmos [set ${kind}_n] [set ${kind}_nl] top]
    set dev(${kind}_p) [device sg13_lv_pmos [set ${kind}_p] [set ${kind}_pl] bottom]
}

# Each column is one inverter finger: gate net, drain net, devices.
# The two signal inverters are interleaved ABBA around the centre.
set columns {
    {outp outp load}
    {outp outn gain}
    {inp outn signal}
    {inn outp signal}
    {inn outp signal}
    {inp outn signal}
    {outn outp gain}
    {outn outn load}
}

# column widths and heights from the device outlines
set x $edge
set n_top 0.0
set n_gate 0.0
set n_bottom 0.0
set p_gate 0.0
set p_top 0.0
set p_bottom 0.0
foreach column $columns {
    set kind [lindex $column 2]
    lassign [dict get $dev(${kind}_n) bbox] nx1 ny1 nx2 ny2
    lassign [dict get $dev(${kind}_p) bbox] px1 py1 px2 py2
    set half [expr {max($nx2, $px2 - 0.31) + $gap / 2.0}]
    lappend centre [expr {$x + $half}]
    set x [expr {$x + 2 * $half}]
    set n_gate [expr {max($n_gate, [lindex [dict get $dev(${kind}_n) G] 1])}]
    set n_bottom [expr {min($n_bottom, $ny1)}]
    set p_gate [expr {min($p_gate, [lindex [dict get $dev(${kind}_p) G] 1])}]
    set p_top [expr {max($p_top, $py2)}]
    set p_bottom [expr {min($p_bottom, $py1)}]
}
set width [expr {$x + $edge}]

# row heights
set y_vss 0.3
set y_bottom {}
for {set i 0} {$i < 3} {incr i} {lappend y_bottom [expr {$y_vss + 0.7 + $i * $track}]}
set y_n [expr {[lindex $y_bottom 2] + 0.5 - $n_bottom}]
set y_mid {}
for {set i 0} {$i < 4} {incr i} {lappend y_mid [expr {$y_n + $n_gate + 0.5 + $i * $track}]}
set y_p [expr {[lindex $y_mid 3] + 0.5 - $p_gate}]
set y_top {}
for {set i 0} {$i < 3} {incr i} {lappend y_top [expr {$y_p + $p_top + 0.3 + $i * $track}]}
set y_vwell [expr {[lindex $y_top 2] + 0.75}]

# Track assignment. A vss track under the NMOS row and the vreg track over the PMOS row
# lie between the two outputs.
set bottom_track [dict create outp [lindex $y_bottom 2] vss [lindex $y_bottom 1] outn [lindex $y_bottom 0]]
set mid_track [dict create outp [lindex $y_mid 0] inp [lindex $y_mid 1] \
    inn [lindex $y_mid 2] outn [lindex $y_mid 3]]
set top_track [dict create outn [lindex $y_top 0] vreg [lindex $y_top 1] outp [lindex $y_top 2]]

# place and wire the columns
set count [llength $columns]
set i 0
foreach column $columns x $centre {
    lassign $column gate drain kind
    set mirror [expr {$i >= $count / 2}]
    set n [place $dev(${kind}_n) $x $y_n $mirror]
    set p [place $dev(${kind}_p) $x $y_p $mirror]

    # gates through the middle channel
    set gn [dict get $n G]
    set gp [dict get $p G]
    # A long gate has two contacts, so bridge their pads.
    foreach xy [list $gn $gp] side {n p} {
        lassign $xy gx gy
        set reach [expr {max(0.1, [dict get $dev(${kind}_$side) length] / 2.0 - 0.15)}]
        rect metal2 [expr {$gx - $reach}] [expr {$gy - 0.14}] [expr {$gx + $reach}] [expr {$gy + 0.14}]
    }
    vwire metal2 [lindex $gn 0] [lindex $gn 1] [lindex $gp 1]
    via via2 [lindex $gn 0] [dict get $mid_track $gate]

    # NMOS drain and source down
    set d [dict get $n D]
    set s [dict get $n S]
    foreach xy [list $d $s] {
        lassign $xy px py
        rect metal1 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.1}]
    }
    set yd [dict get $bottom_track $drain]
    vwire metal2 [lindex $d 0] [expr {$yd - 0.15}] [lindex $d 1]
    via via2 [lindex $d 0] $yd
    vwire metal2 [lindex $s 0] [expr {$y_vss - 0.15}] [lindex $s 1]
    via via1 [lindex $s 0] $y_vss
    via via2 [lindex $s 0] [dict get $bottom_track vss]

    # PMOS drain and source up
    set d [dict get $p D]
    set s [dict get $p S]
    foreach xy [list $d $s] {
        lassign $xy px py
        rect metal1 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] [expr {$py + 0.3}]
    }
    set yd [dict get $top_track $drain]
    set ys [dict get $top_track vreg]
    vwire metal2 [lindex $d 0] [lindex $d 1] [expr {$yd + 0.15}]
    via via2 [lindex $d 0] $yd
    vwire metal2 [lindex $s 0] [lindex $s 1] [expr {$ys + 0.15}]
    via via2 [lindex $s 0] $ys
    incr i
}

# horizontal tracks
foreach y [concat $y_bottom $y_mid $y_top] {hwire metal3 $y 0.25 [expr {$width - 0.25}]}

# outputs tie the three channels at the cell sides
set x_outp 0.5
set x_outn [expr {$width - 0.5}]
vwire metal2 $x_outp [expr {[dict get $bottom_track outp] - 0.15}] [expr {[dict get $top_track outp] + 0.15}]
vwire metal2 $x_outn [expr {[dict get $bottom_track outn] - 0.15}] [expr {[dict get $top_track outn] + 0.15}]
foreach channel [list $bottom_track $mid_track $top_track] {
    via via2 $x_outp [dict get $channel outp]
    via via2 $x_outn [dict get $channel outn]
}

# substrate tap along the bottom
rect psd 0 [expr {$y_vss - 0.2}] $width [expr {$y_vss + 0.2}]
rect psc 0.2 [expr {$y_vss - 0.08}] [expr {$width - 0.2}] [expr {$y_vss + 0.08}]
rect metal1 0 [expr {$y_vss - 0.15}] $width [expr {$y_vss + 0.15}]

# tuned well and its tap along the top
rect nwell 0 [expr {$y_p + $p_bottom}] $width [expr {$y_vwell + 0.6}]
rect nsd 0.3 [expr {$y_vwell - 0.2}] [expr {$width - 0.3}] [expr {$y_vwell + 0.2}]
rect nsc 0.5 [expr {$y_vwell - 0.08}] [expr {$width - 0.5}] [expr {$y_vwell + 0.08}]
rect metal1 0.3 [expr {$y_vwell - 0.15}] [expr {$width - 0.3}] [expr {$y_vwell + 0.15}]

# port labels
proc pin_label {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}
pin_label inp metal3 0.35 [dict get $mid_track inp] 1
pin_label inn metal3 0.35 [dict get $mid_track inn] 2
pin_label outp metal3 [expr {$width - 0.35}] [dict get $bottom_track outp] 3
pin_label outn metal3 [expr {$width - 0.35}] [dict get $bottom_track outn] 4
pin_label vreg metal3 [expr {$width - 0.35}] [dict get $top_track vreg] 5
pin_label vwell metal1 [expr {$width / 2.0}] $y_vwell 6
pin_label vss metal1 [expr {$width / 2.0}] $y_vss 7

select top cell
puts "gm_input bbox [box values]"
writeall force
quit -noprompt
