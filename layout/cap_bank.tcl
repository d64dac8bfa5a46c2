# trim capacitor bank layout

# one cell for each scale and base in the netlists that place a drawn bank
set banks {
    cap_bank_master {1 21.8}
    cap_bank_node1 {0.964 8.8}
    cap_bank_node2 {1.108 6.4}
}

# fixed plate constants from circuits/cap_bank.sp, fF per um2 of area and per um of edge
set mim_area 1.5
set mim_edge 0.04

# bit plates and switches from circuits/cap_bank.sp, width and unscaled length in um
set bits {
    0 4 3.74 0.5 1
    1 4 7.47 1 1
    2 4 14.94 1 2
    3 4 29.88 1 4
    4 8 29.88 1 8
}
set switch_l 0.13

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layers x y {hx 0.2} {hy 0.2}} {
    # Paint the metals first and the cut last. A 0.4 um pad keeps the minimum metal area.
    foreach layer $layers {
        if {[string match via* $layer]} continue
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    foreach layer $layers {
        if {![string match via* $layer]} continue
        rect $layer [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    }
}

proc top_via {x y} {
    # TopVia1 needs a 0.62 um cut area and 0.32 um more of TopMetal1 round it.
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal6 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc snap {value} { return [expr {round($value / 0.01) * 0.01}] }

# Return the side of the square fixed plate that holds base fF.
proc fixed_side {base} {
    global mim_area mim_edge
    set b [expr {4 * $mim_edge}]
    return [snap [expr {(sqrt($b * $b + 4 * $mim_area * $base) - $b) / (2 * $mim_area)}]]
}

proc switch_terminals {devcell nf} {
    load $devcell
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        findlabel D
        set contacts [list [lindex [box values] 0]]
        set sdy [lindex [box values] 1]
        findlabel S
        lappend contacts [lindex [box values] 0]
        findlabel G
        set gates [list [lindex [box values] 0]]
        set gy [lindex [box values] 1]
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

proc draw_bank {cell scale base} {
    global bits switch_l

    # generate plates and switches
    set fixed_w [fixed_side $base]
    set plates [list F [list $fixed_w $fixed_w]]
    foreach {bit w l fw nf} $bits {
        lappend plates $bit [list $w [snap [expr {$l * $scale}]]]
        set swcell($bit) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $fw l $switch_l nf $nf \
            viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.29 topc 1 botc 0]
        set swterm($bit) [switch_terminals $swcell($bit) $nf]
    }
    foreach {bit size} $plates {
        # The kit allows 1.14 um plates, below the generator's own 2 um floor.
        set capcell($bit) [magic::gencell_makecell sg13g2::cap_cmim w [lindex $size 0] l [lindex $size 1] \
            lmin 1.14 wmin 1.14]
        set capsize($bit) $size
    }

    file delete -force $cell.mag
    load $cell -force
    tech unlock *

    # Switch strip from the bottom: vss rail, trim tracks, switches, drain bars.
    set pitch 0.5
    set y_rail 0.0
    set y_track0 0.8
    set sw_bottom 0
    set sw_top 0
    foreach {bit w l fw nf} $bits {
        set sw_bottom [expr {max($sw_bottom, -[lindex $swterm($bit) 0 1])}]
        set sw_top [expr {max($sw_top, [lindex $swterm($bit) 0 3])}]
    }
    set y_switch [expr {$y_track0 + 4 * $pitch + 0.6 + $sw_bottom}]
    set y_drain [expr {$y_switch + $sw_top + 0.6}]
    set y_cap_bottom_max [expr {$y_drain + 1.2}]

    # Plates hang from one top edge, so the top-plate bus crosses every plate.
    set tallest 0
    foreach {bit size} $plates { set tallest [expr {max($tallest, [lindex $size 1])}] }
    set y_top [expr {$y_cap_bottom_max + 0.6 + $tallest}]

    # place the plates, p side mirrored to n side
    set order {}
    foreach bit {0 1 2 3 4 F} { lappend order p $bit }
    foreach bit {F 4 3 2 1 0} { lappend order n $bit }
    set x 0.6
    foreach {side bit} $order {
        set w [lindex $capsize($bit) 0]
        set l [lindex $capsize($bit) 1]
        set xc [expr {$x + 0.6 + $w / 2.0}]
        set x [expr {$xc + $w / 2.0 + 0.6 + 1.0}]
        set yc [expr {$y_top - $l / 2.0}]
        box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
        getcell $capcell($bit) child 0 0
        identify c$bit$side
        set cx($side$bit) $xc
        set cbottom($side$bit) [expr {$y_top - $l - 0.6}]
        set cw($side$bit) $w
        if {$side eq "p" && $bit eq "F"} { set x [expr {$x + 2.0}] }
    }
    set x_right [expr {$x - 1.0 + 0.6}]

    # top-plate buses on TopMetal1 and their ports above the plates
    set y_bus0 [expr {$y_top - 2.3}]
    set y_bus1 [expr {$y_top - 0.5}]
    set y_port [expr {$y_top + 0.6 + 1.6}]
    set px [expr {$cx(pF) + $fixed_w / 2.0 - 1.0}]
    set nx [expr {$cx(nF) - $fixed_w / 2.0 + 1.0}]
    rect metal6 [expr {$cx(p0) - 1.5}] $y_bus0 [expr {$cx(pF) + $fixed_w / 2.0 - 0.1}] $y_bus1
    rect metal6 [expr {$cx(nF) - $fixed_w / 2.0 + 0.1}] $y_bus0 [expr {$cx(n0) + 1.5}] $y_bus1
    foreach {net sx} [list p $px n $nx] {
        rect metal6 [expr {$sx - 0.9}] $y_bus0 [expr {$sx + 0.9}] [expr {$y_port + 0.8}]
        top_via $sx $y_port
        via {metal4 metal5 via4} $sx $y_port
        via {metal3 metal4 via3} $sx $y_port
    }

    # bottom plates of the fixed part to the vss rail
    foreach side {p n} {
        set tx $cx(${side}F)
        rect metal5 [expr {$tx - 0.5}] $y_rail [expr {$tx + 0.5}] [expr {$cbottom(${side}F) + 0.6}]
        via {metal4 metal5 via4} $tx $y_rail
        via {metal3 metal4 via3} $tx $y_rail
        via {metal2 metal3 via2} $tx $y_rail
        via {metal1 metal2 via1} $tx $y_rail
    }

    # switches below their bit plates
    foreach {bit w l fw nf} $bits {
        foreach side {p n} {
            set xc $cx($side$bit)
            box [format %.3fum $xc] [format %.3fum $y_switch] [format %.3fum $xc] [format %.3fum $y_switch]
            getcell $swcell($bit) child 0 0
            identify s$bit$side
            set term $swterm($bit)
            set contacts [lindex $term 1]
            set gates [lindex $term 2]
            set y_gate [expr {$y_switch + [lindex $term 3]}]
            set y_sd [expr {$y_switch + [lindex $term 4]}]

            # drains up to the drain bar on Metal2, sources down to the rail on Metal1
            set k 0
            set dmin 1e9
            set dmax -1e9
            foreach c $contacts {
                set sx [expr {$xc + $c}]
                if {$k % 2 == 0} {
                    rect metal1 [expr {$sx - 0.13}] [expr {$y_sd - 0.18}] [expr {$sx + 0.13}] [expr {$y_sd + 0.18}]
                    rect metal2 [expr {$sx - 0.13}] [expr {$y_sd - 0.18}] [expr {$sx + 0.13}] [expr {$y_drain + 0.13}]
                    rect via1 [expr {$sx - 0.12}] [expr {$y_sd - 0.12}] [expr {$sx + 0.12}] [expr {$y_sd + 0.12}]
                    set dmin [expr {min($dmin, $sx)}]
                    set dmax [expr {max($dmax, $sx)}]
                } else {
                    rect metal1 [expr {$sx - 0.08}] $y_rail [expr {$sx + 0.08}] $y_sd
                }
                incr k
            }

            # drain bar to the bottom plate through a via stack on the middle drain
            set tx [expr {$xc + [lindex $contacts [expr {(([llength $contacts] - 1) / 4) * 2}]]}]
            rect metal2 [expr {min($dmin, $tx) - 0.13}] [expr {$y_drain - 0.13}] [expr {max($dmax, $tx) + 0.13}] [expr {$y_drain + 0.13}]
            rect metal5 [expr {$tx - 0.5}] [expr {$y_drain - 0.5}] [expr {$tx + 0.5}] [expr {$cbottom($side$bit) + 0.6}]
            via {metal4 metal5 via4} $tx $y_drain
            via {metal3 metal4 via3} $tx $y_drain
            via {metal2 metal3 via2} $tx $y_drain

            # gate bar, then down the outer side to the trim track
            set gx [expr {$side eq "p" ? [lindex [lindex $term 0] 0] + $xc - 0.5 : [lindex [lindex $term 0] 2] + $xc + 0.5}]
            set g0 [expr {$xc + [lindex $gates 0]}]
            set g1 [expr {$xc + [lindex $gates end]}]
            rect metal1 [expr {min($g0, $gx) - 0.13}] [expr {$y_gate - 0.1}] [expr {max($g1, $gx) + 0.13}] [expr {$y_gate + 0.1}]
            set ty [expr {$y_track0 + $bit * $pitch}]
            rect metal1 [expr {$gx - 0.13}] $ty [expr {$gx + 0.13}] [expr {$y_gate + 0.1}]
            via {metal1 metal2 via1} $gx $ty 0.2 0.13
        }
    }

    # trim tracks and the substrate rail
    foreach {bit w l fw nf} $bits {
        set ty [expr {$y_track0 + $bit * $pitch}]
        rect metal2 0 [expr {$ty - 0.13}] $x_right [expr {$ty + 0.13}]
    }
    rect psd 0.3 [expr {$y_rail - 0.3}] [expr {$x_right - 0.3}] [expr {$y_rail + 0.3}]
    rect psc 0.45 [expr {$y_rail - 0.16}] [expr {$x_right - 0.45}] [expr {$y_rail + 0.16}]
    rect metal1 0 [expr {$y_rail - 0.3}] $x_right [expr {$y_rail + 0.3}]

    # ports in schematic order
    pin p metal3 [expr {$px - 0.18}] [expr {$y_port - 0.18}] [expr {$px + 0.18}] [expr {$y_port + 0.18}] 1
    pin n metal3 [expr {$nx - 0.18}] [expr {$y_port - 0.18}] [expr {$nx + 0.18}] [expr {$y_port + 0.18}] 2
    set index 3
    foreach bit {4 3 2 1 0} {
        set ty [expr {$y_track0 + $bit * $pitch}]
        pin t$bit metal2 0 [expr {$ty - 0.13}] 0.5 [expr {$ty + 0.13}] $index
        incr index
    }
    pin vss metal1 0 [expr {$y_rail - 0.3}] 0.5 [expr {$y_rail + 0.3}] 9

    select top cell
    puts "$cell: [box values]"
    writeall force $cell {*}[cellname list children $cell]
}

foreach {cell values} $banks {
    draw_bank $cell {*}$values
}
quit -noprompt
