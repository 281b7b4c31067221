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

# A MIM cap past the generator's 30 um limit: the kit's draw proc is called directly, in a cell of
# its own, since the generator prints a warning and draws a smaller one.
proc mim_cap {cell w l} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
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
    if {$kind eq "n"} {
        lassign {0.16 0.39} pad_in pad_out
    } else {
        lassign {0.205 0.435} pad_in pad_out
    }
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
