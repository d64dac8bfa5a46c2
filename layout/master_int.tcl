# master integrator layout

# master cell sizes from circuits/master_int.sp
set master_sizes {
    fingers 4
    finger_nw 0.19
    finger_nl 0.18
    finger_pw 0.68
    finger_pl 0.36
    load_nw 1.44
    load_nl 5.5
    load_pw 2.88
    load_pl 5.5
    cross_nw 1.44
    cross_nl 8
    cross_pw 2.88
    cross_pl 8
}

# dummy gate loads on the outputs
set dummy_pw 2.72
set dummy_pl 0.36
set dummy_fingers 90

# next-stage load resistor
set load_w 1
set load_l 77

# master cell, drawn like the unit
set project [pwd]
set transconductor_procedures_only 1
source $project/layout/gm_unit.tcl
draw_transconductor master_core $master_sizes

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

# floorplan: four banks in a row at the bottom, rail-tied guard well, master cell, dummy gate loads, replica
set w_core [lindex $size($core) 2]
set w_unit [lindex $size($unit) 2]
set bank_pitch [lindex $size($bank) 2]
set bank_count 4
set w_bank [expr {$bank_count * $bank_pitch}]
proc at_x {cellname port x0} { global at; return [expr {$x0 + ([lindex $at($cellname,$port) 0] + [lindex $at($cellname,$port) 2]) / 2.0}] }
proc at_y {cellname port y0} { global at; return [expr {$y0 + ([lindex $at($cellname,$port) 1] + [lindex $at($cellname,$port) 3]) / 2.0}] }
set y_bank_port [at_y $bank p 0]
set px [at_x $bank p 0]
set nx [at_x $bank n 0]

# The master cell ends left of the bank ports, and its outputs run down on two metal4
# lines beside it. outp turns to its port below outn, so the two routes never cross.
set x_core [expr {$px - 5.0 - $w_core}]
set x_outp [expr {$x_core + $w_core + 1.0}]
set x_outn [expr {$x_core + $w_core + 3.0}]
set y_outp_turn [expr {$y_bank_port + 1.4}]
set y_outn_turn [expr {$y_bank_port + 2.8}]
set y_guard [expr {[lindex $size($bank) 3] + 1.2}]
set y_core [expr {$y_guard + 2.6 - [lindex $size($core) 1]}]

# The replica sits over the output lines with its input fingers, away from its own straps.
set x_unit [expr {$x_outp - 10.0}]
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
for {set k 0} {$k < $bank_count} {incr k} {
    place $bank [expr {$k * $bank_pitch}] 0 xbank$k
}
place $core $x_core $y_core xcore
place $unit $x_unit $y_unit xnext
set x_res [expr {max($w_bank, $x_unit + $w_unit) + 3.5}]
set y_res [expr {2.0 - [lindex $r2 1]}]
place $resistor $x_res $y_res xnextload

# Stack vias from metal$from to metal$to with pads that keep the minimum metal area.
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    }
}

# guard well tied to vreg between the bank switches and the master cell
set guard_x0 0.3
set guard_x1 [expr {$w_bank - 0.3}]
rect nwell $guard_x0 $y_guard [expr {$guard_x1}] [expr {$y_guard + 1.4}]
rect nsd [expr {$guard_x0 + 0.4}] [expr {$y_guard + 0.4}] [expr {$guard_x1 - 0.4}] [expr {$y_guard + 1.0}]
rect nsc [expr {$guard_x0 + 0.55}] [expr {$y_guard + 0.54}] [expr {$guard_x1 - 0.55}] [expr {$y_guard + 0.86}]
rect metal1 [expr {$guard_x0 + 0.4}] [expr {$y_guard + 0.4}] [expr {$guard_x1 - 0.4}] [expr {$y_guard + 1.0}]

# master outputs from the bar ends to their lines
set y_core_outp [at_y $core outp $y_core]
set y_core_outn [at_y $core outn $y_core]
set x_core_end [expr {$x_core + $w_core}]
foreach {line y} [list $x_outp $y_core_outp $x_outn $y_core_outn] {
    rect metal2 [expr {$x_core_end - 0.3}] [expr {$y - 0.13}] [expr {$line + 0.2}] [expr {$y + 0.13}]
    stack $line $y 2 4
}

# output lines down to the bank ports
# outp runs along the banks below outn and drops on metal4 to each p port. The outn
# drops take metal3 under the outp run, so the two never touch.
set y_unit_inp [at_y $unit inp $y_unit]
set y_unit_inn [at_y $unit inn $y_unit]
set px_last [expr {$px + ($bank_count - 1) * $bank_pitch}]
set nx_last [expr {$nx + ($bank_count - 1) * $bank_pitch}]
foreach {line end turn top} [list $x_outp $px_last $y_outp_turn $y_unit_inp $x_outn $nx_last $y_outn_turn $y_unit_inn] {
    rect metal4 [expr {$line - 0.2}] [expr {$turn - 0.2}] [expr {$line + 0.2}] [expr {$top + 0.2}]
    rect metal4 [expr {$line - 0.2}] [expr {$turn - 0.2}] [expr {$end + 0.2}] [expr {$turn + 0.2}]
}
for {set k 0} {$k < $bank_count} {incr k} {
    set pk [expr {$px + $k * $bank_pitch}]
    set nk [expr {$nx + $k * $bank_pitch}]
    rect metal4 [expr {$pk - 0.2}] [expr {$y_bank_port - 0.2}] [expr {$pk + 0.2}] [expr {$y_outp_turn + 0.2}]
    via {metal3 metal4 via3} $pk $y_bank_port
    rect metal3 [expr {$nk - 0.2}] [expr {$y_bank_port - 0.2}] [expr {$nk + 0.2}] [expr {$y_outn_turn + 0.2}]
    via {metal3 metal4 via3} $nk $y_outn_turn
}

# trim tracks and vss rail joined along the bank row
foreach p {t4 t3 t2 t1 t0 vss} {
    set box $at($bank,$p)
    set layer [expr {$p eq "vss" ? "metal1" : "metal2"}]
    rect $layer 0 [lindex $box 1] $w_bank [lindex $box 3]
}

# Drop the output lines onto the replica's input tracks, with a metal2 pad no taller than
# the track, which has a shield 0.5 um away.
foreach {line y} [list $x_outp $y_unit_inp $x_outn $y_unit_inn] {
    via {metal2 metal3 via2} $line $y
    stack $line $y 3 4
}

# dummy gate loads, outn row below the outp row, both in one tuned well
set x_dummy [expr {$x_outn + 1.5 - [lindex $dterm 0 0]}]
set x_dummy_end [expr {$x_dummy + [lindex $dterm 0 2]}]
rect nwell [expr {$x_outn + 0.9}] $y_dummy0 [expr {$x_dummy_end + 0.6}] $y_dummy1
rect nsd [expr {$x_outn + 1.3}] [expr {$y_dummy_tap - 0.3}] [expr {$x_dummy_end + 0.2}] [expr {$y_dummy_tap + 0.3}]
rect nsc [expr {$x_outn + 1.45}] [expr {$y_dummy_tap - 0.16}] [expr {$x_dummy_end + 0.05}] [expr {$y_dummy_tap + 0.16}]
rect metal1 [expr {$x_outn + 1.3}] [expr {$y_dummy_tap - 0.3}] [expr {$x_dummy_end + 0.2}] [expr {$y_dummy_tap + 0.3}]
set x_min [expr {min(0.0, $x_core, $x_unit)}]
set x_vss [expr {$x_min - 2.0}]
set x_vreg [expr {$x_min - 4.0}]
set x_pin [expr {$x_min - 6.0}]
foreach {row y_row y_vreg_row line} [list n $y_dummy_n $y_dummy_n_vreg $x_outn p $y_dummy_p $y_dummy_p_vreg $x_outp] {
    place $dummy $x_dummy $y_row xdg$row
    set y_sd [expr {$y_row + [lindex $dterm 4]}]
    foreach cx [lindex $dterm 1] {
        set sx [expr {$x_dummy + $cx}]
        rect metal1 [expr {$sx - 0.08}] $y_sd [expr {$sx + 0.08}] $y_vreg_row
        via {metal1 metal2 via1} $sx $y_vreg_row
    }
    set gy [expr {$y_row + [lindex $dterm 3]}]
    rect metal1 [expr {$line - 0.2}] [expr {$gy - 0.1}] [expr {$x_dummy + [lindex $dterm 2 end] + 0.13}] [expr {$gy + 0.1}]
    stack $line $gy 1 4
    rect metal2 [expr {$x_vreg - 0.2}] [expr {$y_vreg_row - 0.13}] [expr {$x_dummy_end}] [expr {$y_vreg_row + 0.13}]
    via {metal2 metal3 via2} $x_vreg $y_vreg_row
}

# replica outputs from the bar ends to the load resistor ends
set x_unit_end [expr {$x_unit + $w_unit}]
set y_r1 [expr {$y_res + ([lindex $r1 1] + [lindex $r1 3]) / 2.0}]
set y_r2 [expr {$y_res + ([lindex $r2 1] + [lindex $r2 3]) / 2.0}]
set y_next_p [at_y $unit outp $y_unit]
set y_next_n [at_y $unit outn $y_unit]
set x_stub [expr {$x_unit_end + 0.8}]
foreach y [list $y_next_p $y_next_n] {
    rect metal2 [expr {$x_unit_end - 0.3}] [expr {$y - 0.13}] [expr {$x_stub + 0.2}] [expr {$y + 0.13}]
    stack $x_stub $y 2 4
}
rect metal4 [expr {$x_stub - 0.2}] [expr {$y_next_p - 0.2}] [expr {$x_res + 0.2}] [expr {$y_next_p + 0.2}]
rect metal4 [expr {$x_res - 0.2}] [expr {min($y_next_p, $y_r1) - 0.2}] [expr {$x_res + 0.2}] [expr {max($y_next_p, $y_r1) + 0.2}]
set x_down [expr {$x_res - 1.6}]
rect metal4 [expr {$x_stub - 0.2}] [expr {$y_next_n - 0.2}] [expr {$x_down + 0.2}] [expr {$y_next_n + 0.2}]
rect metal4 [expr {$x_down - 0.2}] [expr {$y_r2 - 0.2}] [expr {$x_down + 0.2}] [expr {$y_next_n + 0.2}]
rect metal4 [expr {$x_down - 0.2}] [expr {$y_r2 - 0.2}] [expr {$x_res + 0.2}] [expr {$y_r2 + 0.2}]
foreach y [list $y_r1 $y_r2] {
    rect metal3 [expr {$x_res - 0.2}] [expr {$y - 0.2}] [expr {$x_res + 0.2}] [expr {$y + 0.2}]
    via {metal2 metal3 via2} $x_res $y
    via {metal3 metal4 via3} $x_res $y
}

# vss bus on the left
set rails [list 0 [at_y $core vss $y_core] [at_y $unit vss $y_unit]]
foreach {y x0} [list [lindex $rails 0] 0 [lindex $rails 1] $x_core [lindex $rails 2] $x_unit] {
    rect metal1 [expr {$x_vss - 0.3}] [expr {$y - 0.3}] [expr {$x0 + 0.5}] [expr {$y + 0.3}]
}
rect metal1 [expr {$x_vss - 0.3}] -0.3 [expr {$x_vss + 0.3}] [expr {[lindex $rails 2] + 0.3}]

# vreg bus further left, with the guard well and both vreg tracks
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
set x_well [expr {max($x_unit_end, $x_dummy_end) + 2.4}]
set y_well_core [at_y $core vwell $y_core]
set y_well_unit [at_y $unit vwell $y_unit]
rect metal1 [expr {$x_core_end - 0.5}] [expr {$y_well_core - 0.3}] [expr {$x_well + 0.3}] [expr {$y_well_core + 0.3}]
rect metal1 [expr {$x_unit_end - 0.5}] [expr {$y_well_unit - 0.3}] [expr {$x_well + 0.3}] [expr {$y_well_unit + 0.3}]
rect metal1 [expr {$x_well - 0.3}] [expr {$y_well_core - 0.3}] [expr {$x_well + 0.3}] [expr {$y_well_unit + 0.3}]
rect metal1 [expr {$x_dummy_end}] [expr {$y_dummy_tap - 0.3}] [expr {$x_well + 0.3}] [expr {$y_dummy_tap + 0.3}]

# master inputs and trim pins on the left edge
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
pin outp metal4 [expr {$x_outp - 0.2}] $y_core_outn [expr {$x_outp + 0.2}] $y_core_outp 3
pin outn metal4 [expr {$x_outn - 0.2}] $y_core_outn [expr {$x_outn + 0.2}] $y_core_outp 4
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
