# transconductor unit layout

# finger sizes from circuits/gm_unit.sp
set unit_sizes {
    fingers 8
    finger_nw 0.19
    finger_nl 0.18
    finger_pw 0.68
    finger_pl 0.36
    load_nw 0.3
    load_nl 1.2
    load_pw 0.6
    load_pl 1.2
    cross_nw 0.3
    cross_nl 1.2
    cross_pw 0.6
    cross_pl 1.2
}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layers x y} {
    # Paint the metals first and the cut last. The metal runs 0.06 um past a 0.24 um cut
    # sideways only, so that pads on neighbouring tracks keep their spacing.
    foreach layer $layers {
        if {[string match via* $layer]} continue
        rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    foreach layer $layers {
        if {![string match via* $layer]} continue
        rect $layer [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# Return the x of every diffusion contact and the gate contacts of a generated device.
proc terminals {devcell nf} {
    load $devcell
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        findlabel D
        set d [lindex [box values] 0]
        set sdy [lindex [box values] 1]
        findlabel S
        set s [lindex [box values] 0]
        findlabel G
        set g [box values]
        set contacts [list $d $s]
        set gates [list [lindex $g 0]]
        set gy [lindex $g 1]
    } else {
        findlabel D0
        set d0 [lindex [box values] 0]
        set sdy [lindex [box values] 1]
        findlabel S1
        set pitch [expr {[lindex [box values] 0] - $d0}]
        set contacts {}
        set gates {}
        for {set k 0} {$k <= $nf} {incr k} { lappend contacts [expr {$d0 + $k * $pitch}] }
        for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$d0 + ($k + 0.5) * $pitch}] }
        findlabel G0
        set gy [lindex [box values] 1]
    }
    return [list $bbox $contacts $gates $gy $sdy]
}

proc device {type w l nf gateside} {
    if {$gateside eq "top"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    # Drop the generator's own vias, which break metal spacing at minimum width, and move the
    # poly contact out by 70 nm so its metal clears the diffusion contacts.
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.29 {*}$contacts]
}

# Return the drain contact of a column nearest its centre.
proc middle_drain {contacts} {
    set best {}
    for {set k 0} {$k < [llength $contacts]} {incr k 2} {
        set cx [lindex $contacts $k]
        if {$best eq "" || abs($cx) < abs($best)} { set best $cx }
    }
    return $best
}

# Draw a transconductor cell. The two outputs meet on opposite sides of the cell: outn on
# a bar under the NMOS row and outp on a bar over the PMOS row. Each column takes its other
# drain row up or down on a metal3 strap of its own, so no complementary pair runs side by
# side, and a vss or vreg track lies between every input and output pair in each channel.
proc draw_transconductor {cell sizes} {
    dict with sizes {}

    # columns from left to right, signal stacks interleaved ABBA with the output fingers at the
    # right beside the loads, so that both outputs stay at the right-hand end
    # name nmos pmos gate {nmos drain source} {pmos drain source}
    set columns {
        a4 finger finger inp {na3 vss} {pa3 vreg}
        b4 finger finger inn {nb3 vss} {pb3 vreg}
        b3 finger finger inn {nb2 nb3} {pb2 pb3}
        a3 finger finger inp {na2 na3} {pa2 pa3}
        a2 finger finger inp {na1 na2} {pa1 pa2}
        b2 finger finger inn {nb1 nb2} {pb1 pb2}
        b1 finger finger inn {outp nb1} {outp pb1}
        a1 finger finger inp {outn na1} {outn pa1}
        c2 load load outn {outn vss} {outn vreg}
        x2 cross cross outn {outp vss} {outp vreg}
        x1 cross cross outp {outn vss} {outn vreg}
        c1 load load outp {outp vss} {outp vreg}
    }

    # Tracks counted outwards from each device row. The first bottom track holds outp pieces
    # under outp columns, and the first top track outn pieces over outn columns. The spare
    # middle track keeps inn clear of the load gates.
    set bottom_tracks {local vss outn na1 na2 na3 nb1 nb2 nb3}
    set middle_tracks {inp shield inn spare gates}
    set top_tracks {local vreg outp pb1 pb2 pb3 pa1 pa2 pa3}

    # generate devices
    foreach kind {finger load cross} {
        set nf [expr {$kind eq "finger" ? $fingers : 1}]
        set ncell($kind) [device sg13_lv_nmos [set ${kind}_nw] [set ${kind}_nl] $nf top]
        set pcell($kind) [device sg13_lv_pmos [set ${kind}_pw] [set ${kind}_pl] $nf bottom]
        set nterm($kind) [terminals $ncell($kind) $nf]
        set pterm($kind) [terminals $pcell($kind) $nf]
    }

    file delete -force $cell.mag
    load $cell -force
    tech unlock *

    # row heights
    set pitch 0.5
    set n_top 0; set n_bottom 0; set p_top 0; set p_bottom 0
    foreach kind {finger load cross} {
        set nb [lindex $nterm($kind) 0]
        set pb [lindex $pterm($kind) 0]
        set n_top [expr {max($n_top, [lindex $nb 3])}]
        set n_bottom [expr {max($n_bottom, -[lindex $nb 1])}]
        set p_top [expr {max($p_top, [lindex $pb 3])}]
        set p_bottom [expr {max($p_bottom, -[lindex $pb 1])}]
    }
    set y_rail 0.0
    set y_bottom0 [expr {$y_rail + 0.8}]
    set y_n [expr {$y_bottom0 + ([llength $bottom_tracks] - 1) * $pitch + 0.5 + $n_bottom}]
    set y_middle0 [expr {$y_n + $n_top + 0.5}]
    set y_p [expr {$y_middle0 + ([llength $middle_tracks] - 1) * $pitch + 0.5 + $p_bottom}]
    set y_top0 [expr {$y_p + $p_top + 0.5}]
    set y_well [expr {$y_top0 + [llength $top_tracks] * $pitch + 0.5}]
    foreach {channel tracks first step} [list bottom $bottom_tracks [expr {$y_n - $n_bottom - 0.5}] -$pitch \
            middle $middle_tracks $y_middle0 $pitch top $top_tracks $y_top0 $pitch] {
        set i 0
        foreach net $tracks {
            set track_y($channel,$net) [expr {$first + $step * $i}]
            incr i
        }
    }

    # place the columns
    set x_left 0.0
    set x 2.0
    set reach {}
    foreach {name nkind pkind gate ndev pdev} $columns {
        set nw [expr {[lindex $nterm($nkind) 0 2] - [lindex $nterm($nkind) 0 0]}]
        set pw [expr {[lindex $pterm($pkind) 0 2] - [lindex $pterm($pkind) 0 0]}]
        set half [expr {max($nw, $pw) / 2.0}]
        set xc [expr {$x + $half}]
        set x [expr {$xc + $half + 0.6}]
        set column_x($name) $xc

        box [format %.3fum $xc] [format %.3fum $y_n] [format %.3fum $xc] [format %.3fum $y_n]
        getcell $ncell($nkind) child 0 0
        identify n$name
        box [format %.3fum $xc] [format %.3fum $y_p] [format %.3fum $xc] [format %.3fum $y_p]
        getcell $pcell($pkind) child 0 0
        identify p$name

        # connect nmos diffusion to the lower channel
        set k 0
        set y_sd [expr {$y_n + [lindex $nterm($nkind) 4]}]
        foreach cx [lindex $nterm($nkind) 1] {
            set net [lindex $ndev [expr {$k % 2}]]
            set sx [expr {$xc + $cx}]
            if {$net eq "vss"} {
                rect metal1 [expr {$sx - 0.08}] $y_rail [expr {$sx + 0.08}] $y_sd
                via {metal1 metal2 via1} $sx $track_y(bottom,vss)
            } else {
                set track [expr {$net eq "outp" ? "local" : $net}]
                set ty $track_y(bottom,$track)
                rect metal1 [expr {$sx - 0.08}] $ty [expr {$sx + 0.08}] $y_sd
                via {metal1 metal2 via1} $sx $ty
                lappend reach bottom,$track,[expr {$track eq "local" ? $name : ""}] $sx
            }
            incr k
        }

        # connect pmos diffusion to the upper channel
        set k 0
        set y_sd [expr {$y_p + [lindex $pterm($pkind) 4]}]
        foreach cx [lindex $pterm($pkind) 1] {
            set net [lindex $pdev [expr {$k % 2}]]
            set sx [expr {$xc + $cx}]
            set track [expr {$net eq "outn" ? "local" : $net}]
            set ty $track_y(top,$track)
            rect metal1 [expr {$sx - 0.08}] $y_sd [expr {$sx + 0.08}] $ty
            via {metal1 metal2 via1} $sx $ty
            if {$net ne "vreg"} { lappend reach top,$track,[expr {$track eq "local" ? $name : ""}] $sx }
            incr k
        }

        # join the gates of the column
        set ngates [lindex $nterm($nkind) 2]
        set pgates [lindex $pterm($pkind) 2]
        set gn [expr {$y_n + [lindex $nterm($nkind) 3]}]
        set gp [expr {$y_p + [lindex $pterm($pkind) 3]}]
        rect metal1 [expr {$xc + [lindex $ngates 0] - 0.13}] [expr {$gn - 0.1}] \
            [expr {$xc + [lindex $ngates end] + 0.13}] [expr {$gn + 0.1}]
        rect metal1 [expr {$xc + [lindex $pgates 0] - 0.13}] [expr {$gp - 0.1}] \
            [expr {$xc + [lindex $pgates end] + 0.13}] [expr {$gp + 0.1}]
        set gx [expr {$xc + [lindex $ngates [expr {[llength $ngates] / 2}]]}]
        rect metal1 [expr {$gx - 0.13}] $gn [expr {$gx + 0.13}] $gp
        set gate_x($name) $gx
        if {$gate eq "inp" || $gate eq "inn"} {
            via {metal1 metal2 via1} $gx $track_y(middle,$gate)
        }

        # output strap from the column's own drain piece to the bar on the far side
        if {"outp" in $ndev} {
            set strap_x($name) [expr {$xc + [middle_drain [lindex $nterm($nkind) 1]]}]
            set strap_net($name) outp
        } elseif {"outn" in $pdev} {
            set strap_x($name) [expr {$xc + [middle_drain [lindex $pterm($pkind) 1]]}]
            set strap_net($name) outn
        }
    }
    set x_right [expr {$x + 0.4}]

    # output straps on metal3
    foreach name [array names strap_x] {
        set sx $strap_x($name)
        if {$strap_net($name) eq "outp"} {
            set y0 $track_y(bottom,local)
            set y1 $track_y(top,outp)
        } else {
            set y0 $track_y(bottom,outn)
            set y1 $track_y(top,local)
        }
        rect metal3 [expr {$sx - 0.18}] [expr {$y0 - 0.13}] [expr {$sx + 0.18}] [expr {$y1 + 0.13}]
        via {metal2 metal3 via2} $sx $y0
        via {metal2 metal3 via2} $sx $y1
    }

    # Tie the load gates to their outputs on the gate row. Each load joins its output strap
    # and the cross device beside it that takes the same gate, on metal1.
    set y_gates $track_y(middle,gates)
    foreach {load cross} {c2 x2 c1 x1} {
        set sx $strap_x($load)
        set x0 [expr {min($sx, $gate_x($load), $gate_x($cross)) - 0.13}]
        set x1 [expr {max($sx, $gate_x($load), $gate_x($cross)) + 0.13}]
        rect metal1 $x0 [expr {$y_gates - 0.13}] $x1 [expr {$y_gates + 0.13}]
        rect metal2 [expr {$sx - 0.3}] [expr {$y_gates - 0.13}] [expr {$sx + 0.3}] [expr {$y_gates + 0.13}]
        via {metal1 metal2 via1} $sx $y_gates
        via {metal2 metal3 via2} $sx $y_gates
    }

    # Draw each track only as far as its connections, the output bars on to the right edge
    # for the ports, and the inputs, shields and vreg across the whole cell.
    array set span {}
    foreach {key sx} $reach {
        if {![info exists span($key)]} { set span($key) [list $sx $sx] }
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $sx)}] [expr {max($b, $sx)}]]
    }
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lassign $span($key) a b
        # A piece under one contact is stretched to the minimum metal2 area.
        set grow [expr {max(0.18, (0.6 - ($b - $a)) / 2.0)}]
        set a [expr {$a - $grow}]
        set b [expr {$b + $grow}]
        if {$net eq "outp" || $net eq "outn"} {
            # Both bars start at the first output column, which keeps the two sides equal.
            set a [expr {min([lindex $span(top,outp,) 0], [lindex $span(bottom,outn,) 0]) - 0.18}]
            set b $x_right
        }
        set ty $track_y($channel,$net)
        rect metal2 $a [expr {$ty - 0.13}] $b [expr {$ty + 0.13}]
    }
    foreach {channel net} {bottom vss middle inp middle shield middle inn top vreg} {
        set ty $track_y($channel,$net)
        rect metal2 $x_left [expr {$ty - 0.13}] $x_right [expr {$ty + 0.13}]
    }
    # The middle shield reaches vss at the left edge.
    set x_tie 1.0
    rect metal1 [expr {$x_tie - 0.13}] $y_rail [expr {$x_tie + 0.13}] [expr {$track_y(middle,shield) + 0.13}]
    foreach ty [list $track_y(bottom,vss) $track_y(middle,shield)] {
        via {metal1 metal2 via1} $x_tie $ty
    }

    # substrate tap rail
    rect psd [expr {$x_left + 0.3}] [expr {$y_rail - 0.3}] [expr {$x_right - 0.3}] [expr {$y_rail + 0.3}]
    rect psc [expr {$x_left + 0.45}] [expr {$y_rail - 0.16}] [expr {$x_right - 0.45}] [expr {$y_rail + 0.16}]
    rect metal1 $x_left [expr {$y_rail - 0.3}] $x_right [expr {$y_rail + 0.3}]

    # tuned well and its tap rail
    rect nwell $x_left [expr {$y_p - $p_bottom - 0.1}] $x_right [expr {$y_well + 0.7}]
    rect nsd [expr {$x_left + 0.3}] [expr {$y_well - 0.3}] [expr {$x_right - 0.3}] [expr {$y_well + 0.3}]
    rect nsc [expr {$x_left + 0.45}] [expr {$y_well - 0.16}] [expr {$x_right - 0.45}] [expr {$y_well + 0.16}]
    rect metal1 $x_left [expr {$y_well - 0.3}] $x_right [expr {$y_well + 0.3}]

    # ports in schematic order, inputs and supplies at the left and outputs at the right
    set y_inp $track_y(middle,inp)
    set y_inn $track_y(middle,inn)
    set y_outp $track_y(top,outp)
    set y_outn $track_y(bottom,outn)
    set y_vreg $track_y(top,vreg)
    pin inp metal2 $x_left [expr {$y_inp - 0.13}] [expr {$x_left + 0.5}] [expr {$y_inp + 0.13}] 1
    pin inn metal2 $x_left [expr {$y_inn - 0.13}] [expr {$x_left + 0.5}] [expr {$y_inn + 0.13}] 2
    pin outp metal2 [expr {$x_right - 0.5}] [expr {$y_outp - 0.13}] $x_right [expr {$y_outp + 0.13}] 3
    pin outn metal2 [expr {$x_right - 0.5}] [expr {$y_outn - 0.13}] $x_right [expr {$y_outn + 0.13}] 4
    pin vreg metal2 $x_left [expr {$y_vreg - 0.13}] [expr {$x_left + 0.5}] [expr {$y_vreg + 0.13}] 5
    pin vwell metal1 $x_left [expr {$y_well - 0.3}] [expr {$x_left + 0.5}] [expr {$y_well + 0.3}] 6
    pin vss metal1 $x_left [expr {$y_rail - 0.3}] [expr {$x_left + 0.5}] [expr {$y_rail + 0.3}] 7

    select top cell
    puts "$cell: [box values]"
    writeall force $cell {*}[cellname list children $cell]
}

# The master integrator sources this file for its procedures alone.
if {![info exists transconductor_procedures_only]} {
    draw_transconductor gm_unit $unit_sizes
    quit -noprompt
}
