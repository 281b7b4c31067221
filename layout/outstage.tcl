# outstage layout: P half left of the centre line and N half right, the sink units in one row below

if {[catch {

source [file join [file dirname [info script]] common.tcl]

mim_cap outstage_cap 32 32

load outstage -silent

# Fingers of the drivers are 14 um, so that the middle of every finger lies within 15 um of the
# ring's taps.
set limiter   [pmos 14 2 10] ;# MLP, MLN 140/2: limit at 2.5 times the driver's current
set driver    [pmos 14 2 4]  ;# MDP, MDN 56/2: 39 uA at tt
set diode     [pmos 4 2 1]   ;# MLD 4/2: reference of both limiters
set sink_pair [nmos 5 2 2]   ;# 5/2 sink units, one finger of each side about a shared source
set reference [nmos 5 2 1]   ;# MB, MBL, MSG 5/2: one sink unit each, so the mirrors match
# RZP and RZN, 20.12 um for the Miller zero, between a dummy bar on each side
set bank [poly_bank 20.12 4]
select top cell
edit

# floorplan, mirrored about x = 0
set column_x 53.5   ;# limiter over driver in one well each side
set y_limiter 0.0
set y_driver -16.0
set cap_x 21.43     ;# caps' inner edges 4.5 um from the centre line
set cap_y -15.7
set bank_y -14.47
set y_diode 3.5
set y_sink -36.0
set out_riser 68.5
set plim_riser 70.7

# Supplies are sized for 0.3 mA a side, about three times the drivers' limit current. The avdd
# strap on metal3 over the limiters would need 0.05 um at 6.8 mA/um (90 C); it is 4 um wide to
# carry a via2 array down to each limiter's band, so no via comes near its 0.48 mA.
set avdd_strap {2.0 6.0}
set plim_band {9.0 9.5}

foreach sign {-1 1} side {p n} {
    set xc [expr {$sign * $column_x}]

    # limiter: sources on avdd, drains on d
    array unset row_band
    array unset gate_band
    set row_band(avdd) {2.0 5.5}
    set row_band(d$side) {-5.5 -2.0}
    set gate_band(plim) $plim_band
    set strips {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend strips [expr {$k % 2 ? "d$side" : "avdd"}]
    }
    mos_unit $limiter p $xc $y_limiter 14 2 10 $strips {up plim}
    lassign $row_band(avdd) y0 y1
    via2 [expr {$xc - 11.5}] [expr {$y0 + 0.1}] [expr {$xc + 11.5}] [expr {$y1 - 0.1}]

    # driver: d in the middle and at the ends, out between
    array unset row_band
    array unset gate_band
    set row_band(d$side) {-12.0 -10.0}
    set row_band(out$side) {-22.0 -21.0}
    set gate_band(x$side) {-25.6 -25.1}
    mos_unit $driver p $xc $y_driver 14 2 4 [list d$side out$side d$side out$side d$side] [list down x$side]
    rect metal2 [expr {$xc - 5.0}] -10.0 [expr {$xc + 5.0}] -5.5

    set ring_x 12.495
    nwell_ring [expr {$xc - $ring_x}] -24.335 [expr {$xc + $ring_x}] 8.335
    foreach edge [list [expr {$xc - $ring_x}] [expr {$xc + $ring_x}]] {
        strap avdd {2.0 5.5} $edge
    }
    touch out$side {-22.0 -21.0} [expr {$sign * $out_riser}]

    # Miller cap: top plate to x by a metal4 stub past the outer edge, bottom plate on the inner
    # side towards the zero resistor
    box values 0 0 0 0
    if {$sign < 0} {
        getcell outstage_cap child 0 0 parent [um [expr {-$cap_x}]] [um $cap_y]
    } else {
        getcell outstage_cap h child 0 0 parent [um $cap_x] [um $cap_y]
    }
    set stub [expr {$sign * ($cap_x + 16.535)}]
    set via [expr {$sign * 40.2}]
    rect metal4 [expr {min($stub - $sign * 0.365, $via + $sign * 0.45)}] -25.8 \
                [expr {max($stub - $sign * 0.365, $via + $sign * 0.45)}] -24.9
    via3 [expr {$via - 0.3}] -25.55 [expr {$via + 0.3}] -25.15
    via2 [expr {$via - 0.3}] -25.55 [expr {$via + 0.3}] -25.15
    touch x$side {-25.6 -25.1} $via
}

# limit diode on the centre line, its well ring strapped to avdd
array unset row_band
array unset gate_band
set row_band(avdd) {2.0 3.0}
set gate_band(plim) $plim_band
mos_unit $diode p 0.0 $y_diode 4 2 1 {avdd -} {tie 1 up plim}
nwell_ring -2.19 [expr {$y_diode - 3.335}] 2.19 [expr {$y_diode + 3.335}]
strap avdd $row_band(avdd) -2.19
strap avdd $row_band(avdd) 2.19
via2 -1.8 2.1 1.8 2.9
rect metal3 -66.5 [lindex $avdd_strap 0] 66.5 [lindex $avdd_strap 1]

# zero resistors, dummy RZP RZN dummy; guard ring and dummies on vss
set bar_pitch 1.17
set head {10.005 12.11}
set guard_x 2.665
place $bank 0.0 $bank_y
foreach x [list [expr {-$guard_x}] $guard_x] {
    mcon [expr {$x - 0.085}] [expr {$bank_y - 12.2}] [expr {$x + 0.085}] [expr {$bank_y + 12.2}]
}
lassign $head h0 h1
foreach {y0 y1} [list [expr {$bank_y + $h0}] [expr {$bank_y + $h1}] [expr {$bank_y - $h1}] [expr {$bank_y - $h0}]] {
    rect metal1 [expr {-$guard_x - 0.115}] $y0 [expr {-1.5 * $bar_pitch + 0.295}] $y1
    rect metal1 [expr {1.5 * $bar_pitch - 0.295}] $y0 [expr {$guard_x + 0.115}] $y1
}

# top heads up to the caps' bottom plates on metal3, bottom heads down to the outputs
set out_low {-29.0 -28.5}
foreach sign {-1 1} side {p n} {
    set x [expr {$sign * 0.5 * $bar_pitch}]
    set y0 [expr {$bank_y + $h0 + 0.26}]
    set y1 [expr {$bank_y + $h1 - 0.15}]
    via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    via2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    if {$sign < 0} {
        rect metal3 -4.6 $y0 [expr {$x + 0.15}] $y1
    } else {
        rect metal3 [expr {$x - 0.15}] $y0 4.6 $y1
    }
    rect metal1 [expr {$x - 0.295}] [lindex $out_low 0] [expr {$x + 0.295}] [expr {$bank_y - $h0}]
    land out$side $out_low $x
    touch out$side $out_low [expr {$sign * $out_riser}]
}

# sink row: the two sides' units interleaved and mirrored, references in the middle, a dummy at
# each end. Each unit has one finger of each side about its vss strip; its orientation alternates
# so that each group's centroid lies within 0.5 um of the centre line.
array unset row_band
array unset gate_band
foreach {net offset} {outp 1.5 outn 0.5 plim -0.5} {
    set row_band($net) [list [expr {$y_sink + $offset - 0.25}] [expr {$y_sink + $offset + 0.25}]]
}
# vss band 1 um wide: 2.8 mA at 2.8 mA/um for the 0.6 mA of both sides
set row_band(vss) [list [expr {$y_sink - 2.25}] [expr {$y_sink - 1.25}]]
set gate_band(sg) [list [expr {$y_sink + 3.35}] [expr {$y_sink + 3.85}]]
set gate_band(bias) [list [expr {$y_sink - 3.85}] [expr {$y_sink - 3.35}]]

# units from the middle outwards: C on sg (MSPC, MSNC), F on bias (MSPF, MSNF)
set sink_order {C C F C C F C dummy}
set sink_pitch 6.4
foreach sign {-1 1} {
    foreach role $sink_order k {1 2 3 4 5 6 7 8} {
        set x [expr {$sign * (9.2 + ($k - 1) * $sink_pitch)}]
        if {$role eq "dummy"} {
            mos_unit $sink_pair n $x $y_sink 5 2 2 {vss vss vss} {tie 0 tie 2}
            continue
        }
        set strips [expr {$k % 2 ? {outp vss outn} : {outn vss outp}}]
        set gate [expr {$role eq "C" ? {up sg} : {down bias}}]
        mos_unit $sink_pair n $x $y_sink 5 2 2 $strips $gate
    }
}
mos_unit $reference n -4.0 $y_sink 5 2 1 {vss -} {tie 1 up sg}      ;# MSG
mos_unit $reference n 0.0 $y_sink 5 2 1 {vss -} {tie 1 down bias}   ;# MB
mos_unit $reference n 4.0 $y_sink 5 2 1 {vss plim} {down bias}      ;# MBL
set sink_ring_x 57.335
ptap_ring [expr {-$sink_ring_x}] [expr {$y_sink - 4.6}] $sink_ring_x [expr {$y_sink + 4.6}]
strap vss $row_band(vss) [expr {-$sink_ring_x}]
strap vss $row_band(vss) $sink_ring_x

# resistor guard ring down to the sink row's ring
foreach x [list [expr {-$guard_x}] $guard_x] {
    rect metal1 [expr {$x - 0.15}] [expr {$y_sink + 4.6 - 0.085}] [expr {$x + 0.15}] [expr {$bank_y + 12.2}]
    mcon [expr {$x - 0.085}] [expr {$y_sink + 4.6 - 0.085}] [expr {$x + 0.085}] [expr {$y_sink + 4.6 + 0.085}]
}

# risers on metal3 outside the wells: the outputs, and plim down to MBL
foreach sign {-1 1} side {p n} {
    touch out$side $row_band(out$side) [expr {$sign * $out_riser}]
    touch plim $row_band(plim) [expr {$sign * $plim_riser}]
    touch plim $plim_band [expr {$sign * $plim_riser}]
}

set column(outp) [list -$out_riser]
set column(outn) [list $out_riser]
set column(plim) [list -$plim_riser $plim_riser]
draw_bands {outp outn plim}

# ports, in the schematic's order
pin avdd metal3 -1.0 [lindex $avdd_strap 0] 1.0 [lindex $avdd_strap 1]
lassign $row_band(vss) y0 y1
pin vss metal2 [expr {-$sink_ring_x - 0.5}] $y0 [expr {-$sink_ring_x + 0.5}] $y1
pin xp metal2 -40.6 -25.6 -39.8 -25.1
pin xn metal2 39.8 -25.6 40.6 -25.1
foreach net {outp outn} {
    set xc $column($net)
    pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
}
lassign $gate_band(bias) y0 y1
pin bias metal2 -40.5 $y0 -39.5 $y1
lassign $gate_band(sg) y0 y1
pin sg metal2 44.0 $y0 45.0 $y1

save outstage
foreach cell [list $limiter $driver $diode $sink_pair $reference $bank outstage_cap] {
    load $cell
    save $cell
}
load outstage
gds write outstage

} message]} {
    puts stderr "outstage.tcl: $message"
    exit 1
}
quit -noprompt
