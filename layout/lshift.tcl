# lshift layout: NMOS row below, the three wells above, supplies on bands across the whole cell

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load lshift -silent

set pair_unit   [nmos 4 0.5 1 0]  ;# MN1, MN2
set output_n    [nmos 1 0.5 1 0]  ;# MN3, MN4
set output_p    [pmos 2 0.5 1 0]  ;# MP3, MP4
set load_unit   [pmos 0.42 1 1 0] ;# MP1, MP2
set input_n [device sky130_fd_pr__nfet_01v8 \
    [dict create w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1]] ;# MNI
set input_p [device sky130_fd_pr__pfet_01v8 \
    [dict create w 0.84 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1]] ;# MPI
select top cell
edit

# Source and drain bands below the devices and gate bands above, nets that leave their row on
# metal3 risers at the right, as the comparator's script builds its rows. The supplies' bands run
# across the whole cell, so that shifters abutted side by side share them. Every well closes inside
# the cell, so the assembly only cuts the vo band between its two groups.
set band_pitch 1.0
set slot_gap 1.5
set cell_x0 -4.0
set cell_x1 37.0
set i 0
foreach net {in inb na nb outb out} {
    set column($net) [expr {24.0 + $i * 2.2}]
    incr i
}

# Gate pads above the diffusion, as mos_unit takes them
proc pad_offsets {kind} {
    return [expr {$kind eq "n" ? {0.16 0.39} : {0.205 0.435}}]
}

# A row: each unit is {cell kind x w l strips gate}, gate {up NET} or {tie K}; extras are
# {sd NET X} landings of other cells and {strap NET X} ring ties. Returns the row's top.
proc build_row {name y_start units extras} {
    global band_pitch slot_gap column slot_y row_bottom
    array unset want
    set device_top 0.0
    foreach unit $units {
        lassign $unit cell kind x w l strips gate
        set pitch [expr {$l + 0.29}]
        foreach net $strips k {0 1} {
            if {$net ne "-"} {
                lappend want(sd,$net) [expr {$x + ($k - 0.5) * $pitch}]
            }
        }
        lassign $gate how target
        if {$how eq "up"} {
            lappend want(gate,$target) $x
        }
        set device_top [expr {max($device_top, $w)}]
    }
    foreach extra $extras {
        lassign $extra how net x
        lappend want(sd,$net) $x
    }

    # greedy slot packing, columns included in each band's reach
    foreach side {sd gate} {
        set spans {}
        foreach key [array names want $side,*] {
            set net [lindex [split $key ,] 1]
            set xs $want($key)
            if {[info exists column($net)]} {
                lappend xs $column($net)
            }
            set xs [lsort -real $xs]
            lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x0 x1
            set slot -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + $slot_gap < $x0} {
                    set slot $i
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $x1
            } else {
                lset ends $slot $x1
            }
            set slot_of($side,$net) $slot
            set reach($side,$net) [list $x0 $x1]
        }
        set slots($side) [llength $ends]
    }

    set y_bottom [expr {$y_start + 0.6 + $slots(sd) * $band_pitch + 0.8}]
    set row_bottom($name) $y_bottom
    set gate_base [expr {$y_bottom + $device_top + 1.2}]
    foreach key [array names slot_of] {
        lassign [split $key ,] side net
        if {$side eq "sd"} {
            set yc [expr {$y_bottom - 0.8 - $slot_of($key) * $band_pitch - 0.25}]
        } else {
            set yc [expr {$gate_base + $slot_of($key) * $band_pitch + 0.25}]
        }
        set band($key) [list [expr {$yc - 0.25}] [expr {$yc + 0.25}]]
        set slot_y($name,$side,$net) $band($key)
    }

    # devices, drain and source stubs down, gate stubs up
    foreach unit $units {
        lassign $unit cell kind x w l strips gate
        place $cell $x [expr {$y_bottom + $w / 2.0}]
        set pitch [expr {$l + 0.29}]
        lassign [pad_offsets $kind] pad_in pad_out
        set top [expr {$y_bottom + $w}]
        foreach net $strips k {0 1} {
            if {$net eq "-"} {
                continue
            }
            set sx [expr {$x + ($k - 0.5) * $pitch}]
            lassign $band(sd,$net) b0 b1
            rect metal1 [expr {$sx - 0.145}] $b0 [expr {$sx + 0.145}] [expr {$y_bottom + $w / 2.0}]
            via1 [expr {$sx - 0.13}] [expr {$b0 + 0.1}] [expr {$sx + 0.13}] [expr {$b1 - 0.1}]
        }
        lassign $gate how target
        if {$how eq "tie"} {
            set sx [expr {$x + ($target - 0.5) * $pitch}]
            if {$target == 0} {
                rect metal1 [expr {$sx - 0.115}] $y_bottom [expr {$sx + 0.3}] [expr {$top + $pad_out}]
            } else {
                rect metal1 [expr {$sx - 0.3}] $y_bottom [expr {$sx + 0.115}] [expr {$top + $pad_out}]
            }
        } else {
            lassign $band(gate,$target) b0 b1
            rect metal1 [expr {$x - 0.2}] [expr {$top + $pad_in}] [expr {$x + 0.2}] $b1
            via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
        }
    }

    # bands, with a via2 where a column crosses
    foreach key [array names band] {
        lassign $band($key) b0 b1
        lassign $reach($key) x0 x1
        rect metal2 [expr {$x0 - 0.45}] $b0 [expr {$x1 + 0.45}] $b1
        set net [lindex [split $key ,] 1]
        if {[info exists column($net)]} {
            set xc $column($net)
            via2 [expr {$xc - 0.4}] [expr {$b0 + 0.05}] [expr {$xc + 0.4}] [expr {$b1 - 0.05}]
            global column_span
            lappend column_span($net) $b0 $b1
        }
    }

    # ring ties
    foreach extra $extras {
        lassign $extra how net x
        if {$how ne "strap"} {
            continue
        }
        lassign $band(sd,$net) b0 b1
        mcon [expr {$x - 0.085}] [expr {$b0 + 0.1}] [expr {$x + 0.085}] [expr {$b1 - 0.1}]
        via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
    }

    global row_low row_high
    set row_low($name) [expr {$y_start + 0.3}]
    set row_high($name) [expr {$gate_base + $slots(gate) * $band_pitch + 0.3}]
    return $row_high($name)
}

# input inverter's NMOS (thin oxide) in a ring of its own, the pair and output NMOS in another
proc across {net} {
    global cell_x0 cell_x1
    return [list [list sd $net [expr {$cell_x0 + 0.45}]] [list sd $net [expr {$cell_x1 - 0.45}]]]
}
set units [list \
    [list $input_n   n 0.0  0.42 0.5 {vss inb} {up in}] \
    [list $pair_unit n 7.5  4 0.5 {vss na} {up inb}] \
    [list $pair_unit n 10.0 4 0.5 {nb vss} {up in}] \
    [list $output_n  n 14.5 1 0.5 {vss outb} {up na}] \
    [list $output_n  n 17.0 1 0.5 {out vss} {up nb}]]
set extras [concat [across vss] [list {strap vss -1.8} {strap vss 5.0} {strap vss 20.0}]]
set top [build_row nmos 0.0 $units $extras]
area -1.8 $row_low(nmos) 1.8 $top
sky130::subconn_guard_draw
ptap_ring 5.0 $row_low(nmos) 20.0 $top

# wells: dvdd (thin oxide), avdd for the cross-coupled load, vo for the output inverters
set units [list \
    [list $input_p   p 0.0  0.84 0.5 {dvdd inb} {up in}] \
    [list $load_unit p 7.0  0.42 1 {avdd na} {up nb}] \
    [list $load_unit p 10.0 0.42 1 {nb avdd} {up na}] \
    [list $output_p  p 17.0 2 0.5 {vo outb} {up na}] \
    [list $output_p  p 19.5 2 0.5 {out vo} {up nb}]]
set extras [concat [across dvdd] [across avdd] [across vo] \
    [list {strap dvdd -1.8} {strap avdd 5.0} {strap vo 22.0}]]
set top [build_row pmos [expr {$top + 3.0}] $units $extras]
area -1.8 $row_low(pmos) 1.8 $top
sky130::nwell_draw
nwell_ring 5.0 $row_low(pmos) 12.0 $top
nwell_ring 15.0 $row_low(pmos) 22.0 $top

# risers
foreach net [array names column_span] {
    set ys [lsort -real $column_span($net)]
    set xc $column($net)
    rect metal3 [expr {$xc - 0.6}] [lindex $ys 0] [expr {$xc + 0.6}] [lindex $ys end]
    set riser_low($net) [lindex $ys 0]
    set riser_high($net) [lindex $ys end]
}

# ports, in the schematic's order: supplies at the cell's left edge, the input at the bottom and
# the outputs at the top
foreach net {dvdd avdd vo vss in out outb} {
    if {$net in {dvdd avdd vo}} {
        lassign $slot_y(pmos,sd,$net) y0 y1
        pin $net metal2 $cell_x0 $y0 [expr {$cell_x0 + 1.0}] $y1
    } elseif {$net eq "vss"} {
        lassign $slot_y(nmos,sd,vss) y0 y1
        pin $net metal2 $cell_x0 $y0 [expr {$cell_x0 + 1.0}] $y1
    } elseif {$net eq "in"} {
        set xc $column($net)
        pin $net metal3 [expr {$xc - 0.6}] $riser_low($net) [expr {$xc + 0.6}] [expr {$riser_low($net) + 1.0}]
    } else {
        set xc $column($net)
        pin $net metal3 [expr {$xc - 0.6}] [expr {$riser_high($net) - 1.0}] [expr {$xc + 0.6}] $riser_high($net)
    }
}

save lshift
foreach cell [list $pair_unit $output_n $output_p $load_unit $input_n $input_p] {
    load $cell
    save $cell
}
load lshift
gds write lshift

} message]} {
    puts stderr "lshift.tcl: $message"
    exit 1
}
quit -noprompt
