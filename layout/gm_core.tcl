# gm_core layout: Gm1 and Gm2 in a common-centroid array between their tails, degeneration on both sides

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load gm_core -silent

# unit finger sizes
set pair_w 40.0
set pair_l 1.6
set tail_w 17.0
set tail_l 7.0

set pair_unit [device sky130_fd_pr__pfet_g5v0d10v5 \
    [dict create w $pair_w l $pair_l nf 2 guard 0 topc 1 botc 1 full_metal 1]]
set tail_unit [device sky130_fd_pr__pfet_g5v0d10v5 \
    [dict create w $tail_w l $tail_l nf 2 guard 0 topc 1 botc 1 full_metal 1]]
set resistor_bank [poly_bank 98 10 1.41]
select top cell
edit

# unit geometry as the generator draws it, about the unit's origin
proc strips {l} {
    set pitch [expr {$l + 0.29}]
    return [list [expr {-$pitch}] 0.0 $pitch]
}

proc diffusion_edge {l} {
    return [expr {$l + 0.29 + 0.145}]
}

proc gate_pads {l w side} {
    set pitch [expr {$l + 0.29}]
    if {$side > 0} {
        return [list [expr {-$pitch + 0.165}] [expr {$w / 2 + 0.205}] \
                     [expr {$pitch - 0.165}] [expr {$w / 2 + 0.435}]]
    }
    return [list [expr {-$pitch + 0.165}] [expr {-$w / 2 - 0.435}] \
                 [expr {$pitch - 0.165}] [expr {-$w / 2 - 0.205}]]
}

# one strip to its bus
proc strip_via {x bus} {
    lassign $bus y0 y1
    via1 [expr {$x - 0.13}] [expr {$y0 + 0.25}] [expr {$x + 0.13}] [expr {$y1 - 0.25}]
}

# one finger's gate pad up or down to a gate bus
proc gate_tap {x y l w side finger bus} {
    lassign [gate_pads $l $w $side] x0 y0 x1 y1
    set pitch [expr {$l + 0.29}]
    set xc [expr {$x + ($finger - 0.5) * $pitch}]
    lassign $bus b0 b1
    if {$side > 0} {
        rect metal1 [expr {$xc - 0.2}] [expr {$y + $y0}] [expr {$xc + 0.2}] $b1
    } else {
        rect metal1 [expr {$xc - 0.2}] $b0 [expr {$xc + 0.2}] [expr {$y + $y1}]
    }
    via1 [expr {$xc - 0.13}] [expr {$b0 + 0.2}] [expr {$xc + 0.13}] [expr {$b1 - 0.2}]
}

# one finger's gate pad joined to its outer strip (dummies and diodes)
proc gate_to_strip {x y l w side finger} {
    set pitch [expr {$l + 0.29}]
    if {$finger == 0} {
        set x0 [expr {$x - $pitch - 0.115}]
        set x1 [expr {$x - $pitch + 0.3}]
    } else {
        set x0 [expr {$x + $pitch - 0.3}]
        set x1 [expr {$x + $pitch + 0.115}]
    }
    if {$side > 0} {
        rect metal1 $x0 [expr {$y + $w / 2 - 0.3}] $x1 [expr {$y + $w / 2 + 0.435}]
    } else {
        rect metal1 $x0 [expr {$y - $w / 2 - 0.435}] $x1 [expr {$y - $w / 2 + 0.3}]
    }
}

# well ring of n-taps, strapped to a bus on both sides
proc well_ring {x0 y0 x1 y1 buses} {
    area $x0 $y0 $x1 $y1
    sky130::mvnwell_draw
    foreach bus $buses {
        lassign $bus b0 b1
        foreach x [list $x0 $x1] {
            mcon [expr {$x - 0.085}] [expr {$b0 + 0.1}] [expr {$x + 0.085}] [expr {$b1 - 0.1}]
            via1 [expr {$x - 0.13}] [expr {$b0 + 0.25}] [expr {$x + 0.13}] [expr {$b1 - 0.25}]
        }
    }
}

# n-tap column inside an island, strapped to its bus
proc tap_column {x y0 y1 band} {
    area [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    paint mvnsc
    area [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
    paint li
    area [expr {$x - 0.085}] [expr {$y0 - 0.12}] [expr {$x + 0.085}] [expr {$y1 + 0.12}]
    paint mvnsd
    lassign $band b0 b1
    mcon [expr {$x - 0.085}] [expr {$b0 + 0.1}] [expr {$x + 0.085}] [expr {$b1 - 0.1}]
    via1 [expr {$x - 0.13}] [expr {$b0 + 0.25}] [expr {$x + 0.13}] [expr {$b1 - 0.25}]
}

proc bus {layer band x0 x1} {
    lassign $band y0 y1
    rect $layer $x0 $y0 $x1 $y1
}

# horizontal bands (y0 y1); the array is mirrored about y = 0

# input pairs: four islands of ten units, t1 | t2 | t2 | t1
# the islands are split by an n-tap column, since no p-diffusion may lie 15 um or more from a tap
set unit_pitch 5.0
set tap_gap 1.0
set island_ring_x [expr {4.5 * $unit_pitch + $tap_gap + [diffusion_edge $pair_l] + 0.9}]
set island_pitch [expr {2 * $island_ring_x + 2 * 0.415 + 3.0}]
set island_ring_y 21.2
# units left to right in each island; the well of an island is its pair's tail
set islands {
    {t1 {dummy 1p 1n 1n 1p 1p 1n 1n 1p dummy}}
    {t2 {dummy 2p 2n 2n 2p 2p 2n 2n 2p dummy}}
    {t2 {dummy 2p 2n 2n 2p 2p 2n 2n 2p dummy}}
    {t1 {dummy 1p 1n 1n 1p 1p 1n 1n 1p dummy}}
}
set pair_band(t1)   {15.1 17.1}
set pair_band(s1p)  {10.5 12.5}
set pair_band(s1n)  {5.9 7.9}
set pair_band(sump) {1.3 3.3}
set pair_band(sumn) {-3.3 -1.3}
set pair_band(s2n)  {-7.9 -5.9}
set pair_band(s2p)  {-12.5 -10.5}
set pair_band(t2)   {-17.1 -15.1}
set gate_band(inp) {22.6 23.6}
set gate_band(inn) {24.6 25.6}
set gate_band(fbp) {-23.6 -22.6}
set gate_band(fbn) {-25.6 -24.6}

# drains cross: Gm2's P side onto sumn
set drain(1p) sump
set drain(1n) sumn
set drain(2p) sumn
set drain(2n) sump
set gate(1p) inp
set gate(1n) inn
set gate(2p) fbp
set gate(2n) fbn

foreach island $islands i {0 1 2 3} {
    lassign $island tail units
    set xc [expr {($i - 1.5) * $island_pitch}]
    set dummy_side [expr {$tail eq "t1" ? 1 : -1}]
    foreach role $units k {0 1 2 3 4 5 6 7 8 9} {
        set x [expr {$xc + ($k - 4.5) * $unit_pitch + ($k < 5 ? -$tap_gap : $tap_gap)}]
        place $pair_unit $x 0
        lassign [strips $pair_l] left middle right
        if {$role eq "dummy"} {
            foreach dx [list $left $middle $right] {
                strip_via [expr {$x + $dx}] $pair_band($tail)
            }
            gate_to_strip $x 0 $pair_l $pair_w $dummy_side 0
            gate_to_strip $x 0 $pair_l $pair_w $dummy_side 1
            continue
        }
        # Gm1's gates leave upwards, Gm2's downwards
        set side [expr {[string index $role 0] == 1 ? 1 : -1}]
        strip_via [expr {$x + $left}] $pair_band(s$role)
        strip_via [expr {$x + $right}] $pair_band(s$role)
        strip_via [expr {$x + $middle}] $pair_band($drain($role))
        foreach finger {0 1} {
            gate_tap $x 0 $pair_l $pair_w $side $finger $gate_band($gate($role))
        }
    }
    tap_column $xc -19.8 19.8 $pair_band($tail)
    well_ring [expr {$xc - $island_ring_x}] [expr {-$island_ring_y}] \
              [expr {$xc + $island_ring_x}] $island_ring_y [list $pair_band($tail)]
}

# tails: two rows, each the other turned by 180 degrees about the centre
set tail_pitch 15.8
set tail_y 37.2
set tail_ring_x [expr {5 * $tail_pitch + [diffusion_edge $tail_l] + 0.9}]
set tail_ring_dy 9.7
# fingers left to right, two a unit around a shared avdd strip; b is the reference diode
set row_a {dummy 1 2 1 2 1 2 1 2 1 b b 2 1 2 1 2 1 2 1 2 dummy}
set row_b {dummy 2 1 2 1 2 1 2 1 2 dummy dummy 1 2 1 2 1 2 1 2 1 dummy}

foreach row [list $row_a $row_b] yc [list $tail_y [expr {-$tail_y}]] side {1 -1} {
    set band(t1)   [list [expr {$yc + $side * 3.5}] [expr {$yc + $side * 6.5}]]
    set band(t2)   [list [expr {$yc - 1.5}] [expr {$yc + 1.5}]]
    set band(avdd) [list [expr {$yc - $side * 6.5}] [expr {$yc - $side * 3.5}]]
    set band(pb)   [list [expr {$yc + $side * 10.7}] [expr {$yc + $side * 11.7}]]
    foreach name {t1 avdd pb} {
        set band($name) [lsort -real $band($name)]
    }
    set tail_band($side) [array get band]
    lassign [strips $tail_l] sl sm sr
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {($k - 5) * $tail_pitch}]
        place $tail_unit $x $yc
        strip_via [expr {$x + $sm}] $band(avdd)
        foreach finger {0 1} dx [list $sl $sr] {
            set role [lindex $row [expr {2 * $k + $finger}]]
            switch $role {
                dummy {
                    strip_via [expr {$x + $dx}] $band(avdd)
                    gate_to_strip $x $yc $tail_l $tail_w $side $finger
                }
                b {
                    gate_to_strip $x $yc $tail_l $tail_w $side $finger
                    gate_tap $x $yc $tail_l $tail_w $side $finger $band(pb)
                }
                default {
                    strip_via [expr {$x + $dx}] $band(t$role)
                    gate_tap $x $yc $tail_l $tail_w $side $finger $band(pb)
                }
            }
        }
    }
    well_ring [expr {-$tail_ring_x}] [expr {$yc - $tail_ring_dy}] \
              $tail_ring_x [expr {$yc + $tail_ring_dy}] [list $band(avdd)]
}

# degeneration: two banks of ten bars, each the other's mirror, dummies outside
set bank_x 144.86
set bank_order {dummy 1p 1n 2p 2n 2n 2p 1n 1p dummy}

# bank geometry as the generator draws it, about the bank's origin
set bar_pitch 1.89
set head {48.945 51.05}
set guard_x 9.775
set guard_outer 9.86
set bank_band(t1)  {52.5 53.5}
set bank_band(t2)  {54.5 55.5}
set bank_band(s1p) {-53.5 -52.5}
set bank_band(s1n) {-55.5 -54.5}
set bank_band(s2p) {-57.5 -56.5}
set bank_band(s2n) {-59.5 -58.5}

foreach xb [list [expr {-$bank_x}] $bank_x] {
    place $resistor_bank $xb 0

    # guard ring strapped on its long sides, which are vss
    foreach dx [list [expr {-$guard_x}] $guard_x] {
        mcon [expr {$xb + $dx - 0.085}] -51.0 [expr {$xb + $dx + 0.085}] 51.0
    }

    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$xb + ($i - 4.5) * $bar_pitch}]
        set role [lindex $bank_order $i]
        lassign $head h0 h1
        if {$role eq "dummy"} {
            set edge [expr {$i == 0 ? $xb - $guard_x : $xb + $guard_x}]
            foreach sign {1 -1} {
                rect metal1 [expr {min($x, $edge)}] [expr {$sign * ($h0 + 0.25)}] \
                            [expr {max($x, $edge)}] [expr {$sign * ($h1 - 0.25)}]
            }
            continue
        }
        set top $bank_band(t[string index $role 0])
        set bottom $bank_band(s$role)
        rect metal1 [expr {$x - 0.3}] $h0 [expr {$x + 0.3}] [lindex $top 1]
        via1 [expr {$x - 0.13}] [expr {[lindex $top 0] + 0.2}] [expr {$x + 0.13}] [expr {[lindex $top 1] - 0.2}]
        rect metal1 [expr {$x - 0.3}] [lindex $bottom 0] [expr {$x + 0.3}] [expr {-$h0}]
        via1 [expr {$x - 0.13}] [expr {[lindex $bottom 0] + 0.2}] [expr {$x + 0.13}] [expr {[lindex $bottom 1] - 0.2}]
    }
}

# risers on metal3 in the channels between the core and the banks
set riser_nets {t1 t2 s1p s1n s2p s2n pb avdd}
set channel_in 113.0
set channel_out 131.0
array set row_a_band $tail_band(1)
array set row_b_band $tail_band(-1)
set riser_bands(t1)   [list $bank_band(t1) $row_a_band(t1) $pair_band(t1) $row_b_band(t1)]
set riser_bands(t2)   [list $bank_band(t2) $row_a_band(t2) $pair_band(t2) $row_b_band(t2)]
set riser_bands(pb)   [list $row_a_band(pb) $row_b_band(pb)]
set riser_bands(avdd) [list $row_a_band(avdd) $row_b_band(avdd)]
foreach name {s1p s1n s2p s2n} {
    set riser_bands($name) [list $bank_band($name) $pair_band($name)]
}

foreach sign {-1 1} {
    foreach name $riser_nets i {0 1 2 3 4 5 6 7} {
        set xc [expr {$sign * ($channel_in + 0.6 + 2.2 * $i)}]
        set ys {}
        foreach range $riser_bands($name) {
            lappend ys {*}$range
        }
        set ys [lsort -real $ys]
        rect metal3 [expr {$xc - 0.6}] [lindex $ys 0] [expr {$xc + 0.6}] [lindex $ys end]
        foreach range $riser_bands($name) {
            lassign $range b0 b1
            via2 [expr {$xc - 0.4}] [expr {$b0 + 0.15}] [expr {$xc + 0.4}] [expr {$b1 - 0.15}]
        }
    }
}

# metal2 buses: the core's reach into both channels, the banks' into their own
foreach name [array names pair_band] {
    bus metal2 $pair_band($name) -$channel_out $channel_out
}
foreach name [array names gate_band] {
    bus metal2 $gate_band($name) -$channel_in $channel_in
}
foreach name {t1 t2 avdd pb} {
    bus metal2 $row_a_band($name) -$channel_out $channel_out
    bus metal2 $row_b_band($name) -$channel_out $channel_out
}
foreach name [array names bank_band] {
    bus metal2 $bank_band($name) [expr {-$bank_x - 9.0}] [expr {-$channel_in}]
    bus metal2 $bank_band($name) $channel_in [expr {$bank_x + 9.0}]
}

# ports, in the schematic's order
lassign $row_a_band(avdd) y0 y1
pin avdd metal2 -2.0 $y0 2.0 $y1
pin vss metal1 [expr {-$bank_x - $guard_outer}] -10.0 [expr {-$bank_x - $guard_x + 0.085}] 10.0
foreach name {inp inn fbp fbn} {
    lassign $gate_band($name) y0 y1
    pin $name metal2 [expr {-$channel_in}] $y0 [expr {-$channel_in + 1.0}] $y1
}
foreach name {sump sumn} {
    lassign $pair_band($name) y0 y1
    pin $name metal2 -2.0 $y0 2.0 $y1
}
lassign $row_a_band(pb) y0 y1
pin pb metal2 -2.0 $y0 2.0 $y1

save gm_core
foreach cell [list $pair_unit $tail_unit $resistor_bank] {
    load $cell
    save $cell
}
load gm_core
gds write gm_core

} message]} {
    puts stderr "gm_core.tcl: $message"
    exit 1
}
quit -noprompt
