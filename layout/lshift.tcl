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

# The rows are built as in the comparator, with source and drain bands below the devices and gate
# bands above, and the nets that leave their row go up metal3 risers at the right. The supplies'
# bands run across the whole cell, so that shifters abutted side by side share them. Every well closes inside the cell, so the
# assembly only cuts the vo band between its two groups.
set band_pitch 1.0
set slot_gap 1.5
set cell_x0 -4.0
set cell_x1 37.0
set i 0
foreach net {in inb na nb outb out} {
    set column($net) [expr {24.0 + $i * 2.2}]
    incr i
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
area -1.8 $ring_low(nmos) 1.8 $ring_high(nmos)
sky130::subconn_guard_draw
ptap_ring 5.0 $ring_low(nmos) 20.0 $ring_high(nmos)

# wells: dvdd (thin oxide), avdd for the cross-coupled load, vo for the output inverters
set units [list \
    [list $input_p   p 0.0  0.84 0.5 {dvdd inb} {up in}] \
    [list $load_unit p 7.0  0.42 1 {avdd na} {up nb}] \
    [list $load_unit p 10.0 0.42 1 {nb avdd} {up na}] \
    [list $output_p  p 17.0 2 0.5 {vo outb} {up na}] \
    [list $output_p  p 19.5 2 0.5 {out vo} {up nb}]]
set extras [concat [across dvdd] [across avdd] [across vo] \
    [list {strap dvdd -1.8} {strap avdd 5.0} {strap vo 22.0}]]
build_row pmos [expr {$top + 3.0}] $units $extras
area -1.8 $ring_low(pmos) 1.8 $ring_high(pmos)
sky130::nwell_draw
nwell_ring 5.0 $ring_low(pmos) 12.0 $ring_high(pmos)
nwell_ring 15.0 $ring_low(pmos) 22.0 $ring_high(pmos)

draw_risers [array names column]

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
        pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
    } else {
        set xc $column($net)
        pin $net metal3 [expr {$xc - 0.6}] [expr {$column_top($net) - 1.0}] [expr {$xc + 0.6}] $column_top($net)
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
