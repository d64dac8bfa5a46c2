# master integrator layout

# master cell sizes from circuits/master_int.sp
set fingers 1
set finger_nw 0.19
set finger_nl 0.18
set finger_pw 0.68
set finger_pl 0.36
set load_nw 0.36
set load_nl 5.5
set load_pw 0.72
set load_pl 5.5
set cross_nw 0.36
set cross_nl 8
set cross_pw 0.72
set cross_pl 8

# dummy gate loads on the outputs
set dummy_pw 0.68
set dummy_pl 0.36
set dummy_fingers 1

# next-stage load resistor
set load_w 1
set load_l 77

set project [pwd]
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
set cell master_core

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

# transconductor cell, signal stacks interleaved ABBA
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

set y_inp [track_y $middle_tracks $y_middle0 $pitch inp]
set y_inn [track_y $middle_tracks $y_middle0 $pitch inn]
set y_vreg [track_y $top_tracks [expr {$y_p + $p_top + 0.5}] $pitch vreg]
# ports of the master cell for the level above
pin inp metal2 $x_left [expr {$y_inp - 0.13}] [expr {$x_left + 0.5}] [expr {$y_inp + 0.13}] 1
pin inn metal2 $x_left [expr {$y_inn - 0.13}] [expr {$x_left + 0.5}] [expr {$y_inn + 0.13}] 2
pin outp metal3 2.22 $y_strap_bottom 2.58 $y_strap_top 3
pin outn metal3 0.82 $y_strap_bottom 1.18 $y_strap_top 4
pin vreg metal2 $x_left [expr {$y_vreg - 0.13}] [expr {$x_left + 0.5}] [expr {$y_vreg + 0.13}] 5
pin vwell metal1 $x_left [expr {$y_well - 0.3}] [expr {$x_left + 0.5}] [expr {$y_well + 0.3}] 6
pin vss metal1 $x_left [expr {$y_rail - 0.3}] [expr {$x_left + 0.5}] [expr {$y_rail + 0.3}] 7

writeall force $cell {*}[cellname list children $cell]

# place the parts of the master
proc port_box {cellname name} {
    load $cellname
    findlabel $name
    return [box values]
}

proc cell_box {cellname} {
    load $cellname
    select top cell
    return [box values]
}

proc place {cellname x y instname} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cellname child 0 0
    identify $instname
}

set bank cap_bank_master
set unit gm_unit
set core master_core
foreach {c ports} [list $bank {p n t4 t3 t2 t1 t0 vss} $unit {inp inn outp outn vreg vwell vss} \
        $core {inp inn outp outn vreg vwell vss}] {
    set size($c) [cell_box $c]
    foreach p $ports { set at($c,$p) [port_box $c $p] }
}
set dummy [device sg13_lv_pmos $dummy_pw $dummy_pl $dummy_fingers bottom]
set dterm [terminals $dummy $dummy_fingers]
set generated [magic::gencell_makecell sg13g2::rppd w $load_w l $load_l guard 0 bar 0]
set size(resistor) [cell_box $generated]
findlabel R1
set r1 [box values]
findlabel R2
set r2 [box values]

# Take the resistor back from GDS with EXTBlock added, read-only so that the marker stays.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
gds write rppd_raw.gds
puts [exec $python $project/layout/extblock.py rppd_raw.gds rppd_load.gds rppd_load]
gds readonly true
gds read [file normalize rppd_load.gds]
set resistor rppd_load

set cell master_int
file delete -force $cell.mag
load $cell -force
tech unlock *

# floorplan: bank at the bottom, rail-tied guard well, master cell, next-stage replica
set x_core 0.0
set y_guard [expr {[lindex $size($bank) 3] + 1.2}]
set y_core [expr {$y_guard + 2.6 - [lindex $size($core) 1]}]
set x_unit 6.0
set y_dummy0 [expr {$y_core + [lindex $size($core) 3] + 1.2}]
set d_bottom [expr {-[lindex $dterm 0 1]}]
set d_top [lindex $dterm 0 3]
set y_dummy_n [expr {$y_dummy0 + $d_bottom}]
set y_dummy_n_vreg [expr {$y_dummy_n + $d_top + 0.5}]
set y_dummy_tap [expr {$y_dummy_n_vreg + 0.9}]
set y_dummy_p [expr {$y_dummy_tap + 0.9 + $d_bottom}]
set y_dummy_p_vreg [expr {$y_dummy_p + $d_top + 0.5}]
set y_dummy1 [expr {$y_dummy_p_vreg + 0.6}]
set y_unit [expr {$y_dummy1 + 1.2 - [lindex $size($unit) 1]}]
set w_core [lindex $size($core) 2]
set w_unit [lindex $size($unit) 2]
set w_bank [lindex $size($bank) 2]
place $bank 0 0 xbank
place $core $x_core $y_core xcore
place $unit $x_unit $y_unit xnext
set x_res [expr {max($w_bank, $x_unit + $w_unit) + 3.5}]
set y_res [expr {2.0 - [lindex $r2 1]}]
place $resistor $x_res $y_res xnextload

proc at_y {cellname port y0} { global at; return [expr {$y0 + ([lindex $at($cellname,$port) 1] + [lindex $at($cellname,$port) 3]) / 2.0}] }
proc strap_bottom {cellname y0} { global at; return [expr {$y0 + [lindex $at($cellname,outp) 1]}] }
proc strap_top {cellname y0} { global at; return [expr {$y0 + [lindex $at($cellname,outp) 3]}] }

# guard well tied to vreg between the bank switches and the master cell
set guard_x0 0.3
set guard_x1 [expr {$w_bank - 0.3}]
rect nwell $guard_x0 $y_guard [expr {$guard_x1}] [expr {$y_guard + 1.4}]
rect nsd [expr {$guard_x0 + 0.4}] [expr {$y_guard + 0.4}] [expr {$guard_x1 - 0.4}] [expr {$y_guard + 1.0}]
rect nsc [expr {$guard_x0 + 0.55}] [expr {$y_guard + 0.54}] [expr {$guard_x1 - 0.55}] [expr {$y_guard + 0.86}]
rect metal1 [expr {$guard_x0 + 0.4}] [expr {$y_guard + 0.4}] [expr {$guard_x1 - 0.4}] [expr {$y_guard + 1.0}]

# dummy gate loads, outn row below the outp row, both in one tuned well
set x_dummy [expr {$x_core + 4.0 - [lindex $dterm 0 0]}]
set x_dummy_end [expr {$x_dummy + [lindex $dterm 0 2]}]
rect nwell [expr {$x_core + 3.4}] $y_dummy0 [expr {$x_dummy_end + 0.6}] $y_dummy1
rect nsd [expr {$x_core + 3.8}] [expr {$y_dummy_tap - 0.3}] [expr {$x_dummy_end + 0.2}] [expr {$y_dummy_tap + 0.3}]
rect nsc [expr {$x_core + 3.95}] [expr {$y_dummy_tap - 0.16}] [expr {$x_dummy_end + 0.05}] [expr {$y_dummy_tap + 0.16}]
rect metal1 [expr {$x_core + 3.8}] [expr {$y_dummy_tap - 0.3}] [expr {$x_dummy_end + 0.2}] [expr {$y_dummy_tap + 0.3}]
foreach {row y_row y_vreg_row strap} [list n $y_dummy_n $y_dummy_n_vreg [expr {$x_core + 1.0}] \
        p $y_dummy_p $y_dummy_p_vreg [expr {$x_core + 2.4}]] {
    place $dummy $x_dummy $y_row xdg$row
    set y_sd [expr {$y_row + [lindex $dterm 4]}]
    foreach cx [lindex $dterm 1] {
        set sx [expr {$x_dummy + $cx}]
        rect metal1 [expr {$sx - 0.08}] $y_sd [expr {$sx + 0.08}] $y_vreg_row
        via {metal1 metal2 via1} $sx $y_vreg_row
    }
    set gy [expr {$y_row + [lindex $dterm 3]}]
    rect metal1 [expr {$strap - 0.2}] [expr {$gy - 0.1}] [expr {$x_dummy + [lindex $dterm 2 end] + 0.13}] [expr {$gy + 0.1}]
    rect metal1 [expr {$strap - 0.2}] [expr {$gy - 0.2}] [expr {$strap + 0.2}] [expr {$gy + 0.2}]
    rect metal2 [expr {$strap - 0.2}] [expr {$gy - 0.2}] [expr {$strap + 0.2}] [expr {$gy + 0.2}]
    via {metal1 metal2 via1} $strap $gy
    via {metal2 metal3 via2} $strap $gy
    rect metal2 [expr {-4.2}] [expr {$y_vreg_row - 0.13}] [expr {$x_dummy_end}] [expr {$y_vreg_row + 0.13}]
    via {metal2 metal3 via2} -4.0 $y_vreg_row
}

# master outputs to the bank, outp from the left strap and outn from the right one
set y_bank_port [at_y $bank p 0]
set px [expr {([lindex $at($bank,p) 0] + [lindex $at($bank,p) 2]) / 2.0}]
set nx [expr {([lindex $at($bank,n) 0] + [lindex $at($bank,n) 2]) / 2.0}]
set core_outp [expr {$x_core + 2.4}]
set core_outn [expr {$x_core + $w_core - 1.0}]
foreach {sx tx} [list $core_outp $px $core_outn $nx] {
    rect metal3 [expr {$sx - 0.18}] [expr {$y_bank_port - 0.2}] [expr {$sx + 0.18}] [strap_bottom $core $y_core]
    via {metal3 metal4 via3} $sx $y_bank_port
    rect metal4 [expr {min($sx, $tx) - 0.2}] [expr {$y_bank_port - 0.2}] [expr {max($sx, $tx) + 0.2}] [expr {$y_bank_port + 0.2}]
}

# master outputs up to the replica inputs
foreach {sx port} [list $core_outp inp [expr {$x_core + 1.0}] inn] {
    set ty [at_y $unit $port $y_unit]
    rect metal3 [expr {$sx - 0.18}] [strap_top $core $y_core] [expr {$sx + 0.18}] [expr {$ty + 0.13}]
    via {metal2 metal3 via2} $sx $ty
    rect metal2 $sx [expr {$ty - 0.13}] [expr {$x_unit + 0.5}] [expr {$ty + 0.13}]
}

# replica outputs to the load resistor ends
set unit_outp [expr {$x_unit + $w_unit - 2.4}]
set unit_outn [expr {$x_unit + $w_unit - 1.0}]
set y_r1 [expr {$y_res + ([lindex $r1 1] + [lindex $r1 3]) / 2.0}]
set y_r2 [expr {$y_res + ([lindex $r2 1] + [lindex $r2 3]) / 2.0}]
set y_next_p [expr {[strap_top $unit $y_unit] - 0.3}]
set y_next_n [expr {[strap_bottom $unit $y_unit] + 0.3}]
via {metal3 metal4 via3} $unit_outp $y_next_p
rect metal4 [expr {$unit_outp - 0.2}] [expr {$y_next_p - 0.2}] [expr {$x_res + 0.2}] [expr {$y_next_p + 0.2}]
rect metal4 [expr {$x_res - 0.2}] [expr {min($y_next_p, $y_r1) - 0.2}] [expr {$x_res + 0.2}] [expr {max($y_next_p, $y_r1) + 0.2}]
via {metal3 metal4 via3} $unit_outn $y_next_n
set x_down [expr {$x_res - 1.6}]
rect metal4 [expr {$unit_outn - 0.2}] [expr {$y_next_n - 0.2}] [expr {$x_down + 0.2}] [expr {$y_next_n + 0.2}]
rect metal4 [expr {$x_down - 0.2}] [expr {$y_r2 - 0.2}] [expr {$x_down + 0.2}] [expr {$y_next_n + 0.2}]
rect metal4 [expr {$x_down - 0.2}] [expr {$y_r2 - 0.2}] [expr {$x_res + 0.2}] [expr {$y_r2 + 0.2}]
foreach y [list $y_r1 $y_r2] {
    rect metal3 [expr {$x_res - 0.2}] [expr {$y - 0.2}] [expr {$x_res + 0.2}] [expr {$y + 0.2}]
    via {metal2 metal3 via2} $x_res $y
    via {metal3 metal4 via3} $x_res $y
}

# vss bus on the left
set x_vss -2.0
set rails [list 0 [at_y $core vss $y_core] [at_y $unit vss $y_unit]]
foreach {y x0} [list [lindex $rails 0] 0 [lindex $rails 1] $x_core [lindex $rails 2] $x_unit] {
    rect metal1 [expr {$x_vss - 0.3}] [expr {$y - 0.3}] [expr {$x0 + 0.5}] [expr {$y + 0.3}]
}
rect metal1 [expr {$x_vss - 0.3}] -0.3 [expr {$x_vss + 0.3}] [expr {[lindex $rails 2] + 0.3}]

# vreg bus further left, with the guard well and both vreg tracks
set x_vreg -4.0
set y_guard_tap [expr {$y_guard + 0.7}]
set y_vreg_core [at_y $core vreg $y_core]
set y_vreg_unit [at_y $unit vreg $y_unit]
rect metal3 [expr {$x_vreg - 0.2}] [expr {$y_guard_tap - 0.2}] [expr {$x_vreg + 0.2}] [expr {$y_vreg_unit + 0.2}]
rect metal3 [expr {$x_vreg - 0.2}] [expr {$y_guard_tap - 0.2}] [expr {$guard_x0 + 0.9}] [expr {$y_guard_tap + 0.2}]
rect metal2 [expr {$guard_x0 + 0.5}] [expr {$y_guard_tap - 0.2}] [expr {$guard_x0 + 0.9}] [expr {$y_guard_tap + 0.2}]
via {metal1 metal2 via1} [expr {$guard_x0 + 0.7}] $y_guard_tap
via {metal2 metal3 via2} [expr {$guard_x0 + 0.7}] $y_guard_tap
foreach {y x0} [list $y_vreg_core $x_core $y_vreg_unit $x_unit] {
    rect metal2 [expr {$x_vreg - 0.2}] [expr {$y - 0.13}] [expr {$x0 + 0.5}] [expr {$y + 0.13}]
    via {metal2 metal3 via2} $x_vreg $y
}

# vwell bus on the right of the replica
set x_well [expr {$x_unit + $w_unit + 1.2}]
set y_well_core [at_y $core vwell $y_core]
set y_well_unit [at_y $unit vwell $y_unit]
rect metal1 [expr {$x_core + $w_core - 0.5}] [expr {$y_well_core - 0.3}] [expr {$x_well + 0.3}] [expr {$y_well_core + 0.3}]
rect metal1 [expr {$x_unit + $w_unit - 0.5}] [expr {$y_well_unit - 0.3}] [expr {$x_well + 0.3}] [expr {$y_well_unit + 0.3}]
rect metal1 [expr {$x_well - 0.3}] [expr {$y_well_core - 0.3}] [expr {$x_well + 0.3}] [expr {$y_well_unit + 0.3}]
rect metal1 [expr {$x_dummy_end}] [expr {$y_dummy_tap - 0.3}] [expr {$x_well + 0.3}] [expr {$y_dummy_tap + 0.3}]

# master inputs and trim pins on the left edge
set x_pin -6.0
foreach p {inp inn} {
    set y [at_y $core $p $y_core]
    rect metal2 $x_pin [expr {$y - 0.13}] [expr {$x_core + 0.5}] [expr {$y + 0.13}]
}
foreach p {t4 t3 t2 t1 t0} {
    set y [at_y $bank $p 0]
    rect metal2 $x_pin [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
}

# ports in schematic order
set index 1
foreach p {inp inn} {
    set y [at_y $core $p $y_core]
    pin $p metal2 $x_pin [expr {$y - 0.13}] [expr {$x_pin + 0.5}] [expr {$y + 0.13}] $index
    incr index
}
set y0 [strap_bottom $core $y_core]
set y1 [strap_top $core $y_core]
# Repaint the output straps here, since a label names only paint of its own cell.
rect metal3 [expr {$core_outp - 0.18}] $y0 [expr {$core_outp + 0.18}] $y1
rect metal3 [expr {$core_outn - 0.18}] $y0 [expr {$core_outn + 0.18}] $y1
pin outp metal3 [expr {$core_outp - 0.18}] $y0 [expr {$core_outp + 0.18}] $y1 3
pin outn metal3 [expr {$core_outn - 0.18}] $y0 [expr {$core_outn + 0.18}] $y1 4
set index 5
foreach p {t4 t3 t2 t1 t0} {
    set y [at_y $bank $p 0]
    pin $p metal2 $x_pin [expr {$y - 0.13}] [expr {$x_pin + 0.5}] [expr {$y + 0.13}] $index
    incr index
}
pin vreg metal3 [expr {$x_vreg - 0.2}] [expr {$y_vreg_core - 0.2}] [expr {$x_vreg + 0.2}] [expr {$y_vreg_core + 0.2}] 10
pin vwell metal1 [expr {$x_well - 0.3}] [expr {$y_well_core + 0.5}] [expr {$x_well + 0.3}] [expr {$y_well_unit - 0.5}] 11
pin vss metal1 [expr {$x_vss - 0.3}] 1.0 [expr {$x_vss + 0.3}] [expr {[lindex $rails 1] - 1.0}] 12

select top cell
puts "master_int: [box values]"
writeall force $cell $core $resistor $dummy
gds write $cell
quit -noprompt
