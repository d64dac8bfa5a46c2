# transconductor unit layout

# finger sizes from circuits/gm_unit.sp
set fingers 8
set finger_nw 0.19
set finger_nl 0.18
set finger_pw 0.68
set finger_pl 0.36
set load_nw 0.3
set load_nl 1.2
set load_pw 0.6
set load_pl 1.2
set cross_nw 0.3
set cross_nl 1.2
set cross_pw 0.6
set cross_pl 1.2

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
set cell gm_unit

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

# columns from left to right, signal stacks interleaved ABBA
# name nmos pmos gate {nmos drain source} {pmos drain source}
set columns {
    x1 cross cross outp {outn vss} {outn vreg}
    c1 load load outp {outp vss} {outp vreg}
    a1 finger finger inp {outn na1} {outn pa1}
    b1 finger finger inn {outp nb1} {outp pb1}
    b2 finger finger inn {nb1 nb2} {pb1 pb2}
    a2 finger finger inp {na1 na2} {pa1 pa2}
    a3 finger finger inp {na2 na3} {pa2 pa3}
    b3 finger finger inn {nb2 nb3} {pb2 pb3}
    b4 finger finger inn {nb3 vss} {pb3 vreg}
    a4 finger finger inp {na3 vss} {pa3 vreg}
    c2 load load outn {outn vss} {outn vreg}
    x2 cross cross outn {outp vss} {outp vreg}
}
set bottom_tracks {outn outp na1 na2 na3 nb1 nb2 nb3}
set middle_tracks {inp inn outp outn}
set top_tracks {outn outp pa1 pa2 pa3 pb1 pb2 pb3 vreg}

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

proc track_y {tracks first step net} {
    set i [lsearch -exact $tracks $net]
    if {$i < 0} { return {} }
    return [expr {$first + $step * $i}]
}

# place the columns
set x 4.0
set x_left 0.0
foreach {name nkind pkind gate ndev pdev} $columns {
    set nw [expr {[lindex $nterm($nkind) 0 2] - [lindex $nterm($nkind) 0 0]}]
    set pw [expr {[lindex $pterm($pkind) 0 2] - [lindex $pterm($pkind) 0 0]}]
    set half [expr {max($nw, $pw) / 2.0}]
    set xc [expr {$x + $half}]
    set x [expr {$xc + $half + 0.6}]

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
        } else {
            set ty [track_y $bottom_tracks [expr {$y_n - $n_bottom - 0.5}] -$pitch $net]
            rect metal1 [expr {$sx - 0.08}] $ty [expr {$sx + 0.08}] $y_sd
            via {metal1 metal2 via1} $sx $ty
        }
        incr k
    }

    # connect pmos diffusion to the upper channel
    set k 0
    set y_sd [expr {$y_p + [lindex $pterm($pkind) 4]}]
    foreach cx [lindex $pterm($pkind) 1] {
        set net [lindex $pdev [expr {$k % 2}]]
        set sx [expr {$xc + $cx}]
        set ty [track_y $top_tracks [expr {$y_p + $p_top + 0.5}] $pitch $net]
        rect metal1 [expr {$sx - 0.08}] $y_sd [expr {$sx + 0.08}] $ty
        via {metal1 metal2 via1} $sx $ty
        incr k
    }

    # join the gates of the column and take them to their track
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
    via {metal1 metal2 via1} $gx [track_y $middle_tracks $y_middle0 $pitch $gate]
}
set x_right [expr {$x + 3.4}]

# tracks
set i 0
foreach net $bottom_tracks {
    set ty [expr {$y_n - $n_bottom - 0.5 - $i * $pitch}]
    rect metal2 $x_left [expr {$ty - 0.13}] $x_right [expr {$ty + 0.13}]
    incr i
}
set i 0
foreach net $middle_tracks {
    set ty [expr {$y_middle0 + $i * $pitch}]
    rect metal2 $x_left [expr {$ty - 0.13}] $x_right [expr {$ty + 0.13}]
    incr i
}
set i 0
foreach net $top_tracks {
    set ty [expr {$y_p + $p_top + 0.5 + $i * $pitch}]
    rect metal2 $x_left [expr {$ty - 0.13}] $x_right [expr {$ty + 0.13}]
    incr i
}

# output straps on metal3 at both ends
set straps [list outn 1.0 outp 2.4 outp [expr {$x_right - 2.4}] outn [expr {$x_right - 1.0}]]
set y_strap_bottom [expr {$y_n - $n_bottom - 0.5 - ([llength $bottom_tracks] - 1) * $pitch - 0.18}]
set y_strap_top [expr {$y_p + $p_top + 0.5 + ([llength $top_tracks] - 1) * $pitch + 0.18}]
foreach {net sx} $straps {
    rect metal3 [expr {$sx - 0.18}] $y_strap_bottom [expr {$sx + 0.18}] $y_strap_top
    via {metal2 metal3 via2} $sx [track_y $bottom_tracks [expr {$y_n - $n_bottom - 0.5}] -$pitch $net]
    via {metal2 metal3 via2} $sx [track_y $middle_tracks $y_middle0 $pitch $net]
    via {metal2 metal3 via2} $sx [track_y $top_tracks [expr {$y_p + $p_top + 0.5}] $pitch $net]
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

# ports in schematic order
set y_inp [track_y $middle_tracks $y_middle0 $pitch inp]
set y_inn [track_y $middle_tracks $y_middle0 $pitch inn]
set y_vreg [track_y $top_tracks [expr {$y_p + $p_top + 0.5}] $pitch vreg]
pin inp metal2 $x_left [expr {$y_inp - 0.13}] [expr {$x_left + 0.5}] [expr {$y_inp + 0.13}] 1
pin inn metal2 $x_left [expr {$y_inn - 0.13}] [expr {$x_left + 0.5}] [expr {$y_inn + 0.13}] 2
pin outp metal3 2.22 $y_strap_bottom 2.58 $y_strap_top 3
pin outn metal3 0.82 $y_strap_bottom 1.18 $y_strap_top 4
pin vreg metal2 $x_left [expr {$y_vreg - 0.13}] [expr {$x_left + 0.5}] [expr {$y_vreg + 0.13}] 5
pin vwell metal1 $x_left [expr {$y_well - 0.3}] [expr {$x_left + 0.5}] [expr {$y_well + 0.3}] 6
pin vss metal1 $x_left [expr {$y_rail - 0.3}] [expr {$x_left + 0.5}] [expr {$y_rail + 0.3}] 7

select top cell
puts "gm_unit: [box values]"
writeall force $cell {*}[cellname list children $cell]
quit -noprompt
