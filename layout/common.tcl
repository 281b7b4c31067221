# procs that every layout script uses: units, boxes, checked contacts, pins and the kit's devices

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc area {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# the kit's contact procs only warn on a small box, so check it first
proc contact {kind least x0 y0 x1 y1} {
    if {$x1 - $x0 < $least - 1e-6 || $y1 - $y0 < $least - 1e-6} {
        error "$kind at $x0 $y0 is under $least um"
    }
    area $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

proc via1 {x0 y0 x1 y1} { contact via1 0.26 $x0 $y0 $x1 $y1 }
proc via2 {x0 y0 x1 y1} { contact via2 0.28 $x0 $y0 $x1 $y1 }
proc via3 {x0 y0 x1 y1} { contact via3 0.32 $x0 $y0 $x1 $y1 }
proc mcon {x0 y0 x1 y1} { contact mcon 0.17 $x0 $y0 $x1 $y1 }

proc pin {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# device cells from the kit's generators

proc device {type params} {
    box values 0 0 0 0
    set first [magic::gencell_create $type sky130 $params]
    set cell [instance list celldef $first]
    select cell $first
    delete
    select clear
    return $cell
}

proc place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell child 0 0 parent [um $x] [um $y]]
}

# thick-oxide devices, gate contacts on top and, unless bottom is 0, below too
proc nmos {w l nf {bottom 1}} {
    return [device sky130_fd_pr__nfet_g5v0d10v5 \
        [dict create w $w l $l nf $nf guard 0 topc 1 botc $bottom full_metal 1]]
}
proc pmos {w l nf {bottom 1}} {
    return [device sky130_fd_pr__pfet_g5v0d10v5 \
        [dict create w $w l $l nf $nf guard 0 topc 1 botc $bottom full_metal 1]]
}

# metal2 bands, noted as vias land on them and drawn at the end
proc touch {net band x} {
    global bands
    set key [list $net {*}$band]
    if {[info exists bands($key)]} {
        lassign $bands($key) x0 x1
        set bands($key) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set bands($key) [list $x $x]
    }
}

proc land {net band x} {
    lassign $band y0 y1
    via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    touch $net $band $x
}

# metal1 from y down to a band, landed on it
proc drop_to {net band x y} {
    lassign $band y0 y1
    rect metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y
    land $net $band $x
}

# tap ring strapped to a band where the band crosses it
proc strap {net band x} {
    lassign $band y0 y1
    mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    land $net $band $x
}

# The kit's ring is 0.17 um of tap, whose thick-oxide layer comes out under the 0.6 um minimum
# where no device is near, so the tap is widened to 0.3 um first.
proc ptap_ring {x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1  $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect mvpsd [expr {$a0 - 0.15}] [expr {$b0 - 0.15}] [expr {$a1 + 0.15}] [expr {$b1 + 0.15}]
    }
    area $x0 $y0 $x1 $y1
    sky130::mvsubconn_guard_draw
}

proc nwell_ring {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::mvnwell_draw
}

# a row of high-resistance poly bars in the kit's guard ring
proc poly_bank {l bars {w 0.69}} {
    return [device sky130_fd_pr__res_high_po_[string map {. p} $w] \
        [dict create w $w l $l nx $bars m 1 guard 1 full_metal 1]]
}

# A MIM cap past the generator's 30 um limit: the kit's draw proc is called directly, in a cell of
# its own, since the generator prints a warning and draws a smaller one.
proc mim_cap {cell w l} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
}

# gate pad edges past the diffusion, near and far
proc pad_offsets {kind} {
    return [expr {$kind eq "n" ? {0.16 0.39} : {0.205 0.435}}]
}

# a 0.5 um band at an offset from a row's centre
proc band {y offset} {
    return [list [format %.3f [expr {$y + $offset - 0.25}]] [format %.3f [expr {$y + $offset + 0.25}]]]
}

# source and drain bands, then gate bands, of the row that mos_unit draws next
proc new_row {y nets gates} {
    global row_band gate_band
    array unset row_band
    array unset gate_band
    foreach {net offset} $nets {
        set row_band($net) [band $y $offset]
    }
    foreach {net offset} $gates {
        set gate_band($net) [band $y $offset]
    }
}

# Each strip lands on its net's band ("-" for none). Gate actions: "tie K" joins strip K to the
# top pad of the finger beside it, "up NET" and "down NET" take every finger's pad to its gate band.
proc mos_unit {cell kind x y w l nf strips gates} {
    global row_band gate_band
    place $cell $x $y
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net ne "-"} {
            land $net $row_band($net) [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
    }
    lassign [pad_offsets $kind] pad_in pad_out
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    foreach {how target} $gates {
        if {$how eq "tie"} {
            set sx [expr {$x + ($target - $nf / 2.0) * $pitch}]
            if {$target < $nf} {
                rect metal1 [expr {$sx - 0.115}] $bottom [expr {$sx + 0.3}] [expr {$top + $pad_out}]
            } else {
                rect metal1 [expr {$sx - 0.3}] $bottom [expr {$sx + 0.115}] [expr {$top + $pad_out}]
            }
            continue
        }
        lassign $gate_band($target) b0 b1
        for {set j 0} {$j < $nf} {incr j} {
            set xc [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
            if {$how eq "up"} {
                rect metal1 [expr {$xc - 0.2}] [expr {$top + $pad_in}] [expr {$xc + 0.2}] $b1
            } else {
                rect metal1 [expr {$xc - 0.2}] $b0 [expr {$xc + 0.2}] [expr {$bottom - $pad_in}]
            }
            land $target $gate_band($target) $xc
        }
    }
}

# a row of units {cell kind x w l strips gate}, with landings and ring ties in extras
proc build_row {name y_start units extras {orders {}}} {
    global band_pitch slot_gap column slot_y row_bottom column_span ring_low ring_high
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
                lappend xs {*}$column($net)
            }
            set xs [lsort -real $xs]
            lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
        }
        # nets named in the row's order take the first slots, "-" leaving one empty
        set ends {}
        set order [dict get [dict merge {sd {} gate {}} $orders] $side]
        foreach net $order {
            lappend ends 1e9
            set slot_of($side,$net) [expr {[llength $ends] - 1}]
        }
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x0 x1
            if {[info exists slot_of($side,$net)]} {
                set reach($side,$net) [list $x0 $x1]
                continue
            }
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
    foreach key [array names reach] {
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
            foreach xc $column($net) {
                via2 [expr {$xc - 0.4}] [expr {$b0 + 0.05}] [expr {$xc + 0.4}] [expr {$b1 - 0.05}]
                lappend column_span($net,$xc) $b0 $b1
            }
        }
    }

    # ring ties, up from the band to the ring's lower edge
    set ring_low($name) [expr {$y_bottom - 1.2}]
    set ring_high($name) [expr {$y_bottom + $device_top + 1.2}]
    foreach extra $extras {
        lassign $extra how net x
        if {$how ne "strap"} {
            continue
        }
        lassign $band(sd,$net) b0 b1
        rect metal1 [expr {$x - 0.145}] $b0 [expr {$x + 0.145}] [expr {$ring_low($name) + 0.2}]
        mcon [expr {$x - 0.085}] [expr {$ring_low($name) - 0.085}] [expr {$x + 0.085}] [expr {$ring_low($name) + 0.085}]
        via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
    }

    return [expr {$gate_base + $slots(gate) * $band_pitch + 0.3}]
}

# noted metal2 bands, a via2 at each column of their net, then the risers of nets
proc draw_bands {{nets {}}} {
    global bands column column_span
    foreach key [array names bands] {
        lassign $key net y0 y1
        lassign $bands($key) x0 x1
        if {[info exists column($net)]} {
            foreach xc $column($net) {
                set x0 [expr {min($x0, $xc)}]
                set x1 [expr {max($x1, $xc)}]
                via2 [expr {$xc - 0.4}] [expr {$y0 + 0.05}] [expr {$xc + 0.4}] [expr {$y1 - 0.05}]
                lappend column_span($net,$xc) $y0 $y1
            }
        }
        rect metal2 [expr {$x0 - 0.45}] $y0 [expr {$x1 + 0.45}] $y1
    }
    draw_risers $nets
}

# metal3 risers over every band a column meets
proc draw_risers {nets} {
    global column column_span column_bottom column_top
    foreach net $nets {
        foreach xc $column($net) {
            set ys [lsort -real $column_span($net,$xc)]
            rect metal3 [expr {$xc - 0.6}] [lindex $ys 0] [expr {$xc + 0.6}] [lindex $ys end]
            set column_bottom($net) [lindex $ys 0]
            set column_top($net) [lindex $ys end]
        }
    }
}
