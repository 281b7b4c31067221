# por layout: divider banks on top, one row of device islands, timer resistor and caps below

if {[catch {

source [file join [file dirname [info script]] common.tcl]

mim_cap por_cap 50 50

load por -silent

set cells {}
proc unit_cell {kind w l nf} {
    global cells unit_cache
    set key "$kind $w $l $nf"
    if {![info exists unit_cache($key)]} {
        if {$kind eq "n"} {
            set unit_cache($key) [nmos $w $l $nf 0]
        } else {
            set unit_cache($key) [pmos $w $l $nf 0]
        }
        lappend cells $unit_cache($key)
    }
    return $unit_cache($key)
}

set bank_av [poly_bank 40 281 0.35]
set bank_d [poly_bank 40 86 0.35]
set bank_rc [poly_bank 100 92]
lappend cells $bank_av $bank_d $bank_rc
select top cell
edit

# Band levels, one net a level in each region. The detectors' slow nodes (o1, bl, bv, bd) run
# between supply bands rather than beside their own inverter's output.
proc levels {y step nets} {
    global level
    foreach net $nets {
        set level($net) [list [format %.3f [expr {$y - 0.25}]] [format %.3f [expr {$y + 0.25}]]]
        set y [expr {$y + $step}]
    }
}
set y_row 0.0
levels 3.5 1.0 {o1 vss bl nb bv pb bd atap rtap m ltap dtap ok_a ok_d ok_l ok_v bad_a bad_d
    clear timer late ready hold}
array set gate_level [array get level]
array unset level
levels -3.0 -1.0 {vss o1 avdd bl nb bv pb bd dvdd m cs hb hd ok_a bad_a ok_l ok_v ok_d bad_d
    clear tr timer late ready hold rst_n}
array set net_level [array get level]
array unset level
levels 27.5 1.0 {avdd ltap ra3_mid atap hb rv1_mid rv2_mid hd}
levels 82.5 1.0 {vref ra1_mid rtap ra2_mid vss dvdd dtap}
array set bank_level [array get level]
array unset level
levels -30.0 -1.0 {tr timer vss}
array set low_level [array get level]

# device row: every strip drops on metal1 to its net's band below the row and every gate rises
# to its band above, crossing the row's tap ring; contacts on top of the gates only
proc drop {net x} {
    global y_row
    drop_from $net $x $y_row
}

proc rise {net x top} {
    global gate_level
    lassign $gate_level($net) y0 y1
    rect metal1 [expr {$x - 0.15}] $top [expr {$x + 0.15}] $y1
    land $net $gate_level($net) $x
}

set cursor 0.0
proc unit {kind w l nf strips gates} {
    global cursor y_row
    set cell [unit_cell $kind $w $l $nf]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + ($kind eq "n" ? 0.29 : 0.65)}]
    set x [expr {$cursor + $width / 2.0}]
    set cursor [expr {$cursor + $width + 1.5}]
    place $cell $x $y_row
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net ne "-"} {
            drop $net [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
    }
    set pad [expr {$kind eq "n" ? 0.16 : 0.205}]
    set top [expr {$y_row + $w / 2.0 + $pad}]
    for {set j 0} {$j < $nf} {incr j} {
        rise [lindex $gates $j] [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}] $top
    }
}

# ring ties: a contact on the ring's lower side and a drop to the supply's band
proc ring_tie {net x y} {
    mcon [expr {$x - 0.15}] [expr {$y - 0.085}] [expr {$x + 0.15}] [expr {$y + 0.085}]
    drop_from $net $x [expr {$y + 0.085}]
}
proc drop_from {net x y} {
    global net_level
    drop_to $net $net_level($net) $x $y
}

set ring_top [expr {$y_row + 2.5}]
set ring_bottom [expr {$y_row - 2.0}]

# Islands of one kind each, a tap ring around every island. Each detector's NMOS and PMOS sit on
# either side of the gap between two islands, so that its slow node (o1, bl, bv, bd) stays short:
# with all NMOS in one group and all PMOS in another, o1 carried about 60 fF, and the comparator's
# few tens of nA took so long to slew it that the avdd hysteresis grew from 29 to 53 mV at tt.
proc island {kind supply devices} {
    global cursor ring_top ring_bottom
    set cursor [expr {$cursor + 5.0}]
    set x_start $cursor
    set cursor [expr {$cursor + 1.5}]
    foreach device $devices {
        unit $kind {*}$device
    }
    set x_end $cursor
    if {$kind eq "n"} {
        ptap_ring $x_start $ring_bottom $x_end $ring_top
    } else {
        nwell_ring $x_start $ring_bottom $x_end $ring_top
    }
    ring_tie $supply [expr {$x_start + 0.5}] $ring_bottom
    ring_tie $supply [expr {$x_end - 0.5}] $ring_bottom
}

# bias, hysteresis switches, the detector pair ABBA between dummies, the avdd detector's inverters
island n vss {
    {2 8 1 {nb vss} {nb}}
    {0.5 8 1 {pb vss} {nb}}
    {0.5 8 1 {cs vss} {nb}}
    {1 0.5 1 {hd vss} {bad_d}}
    {1 0.5 1 {hb vss} {bad_a}}
    {2 4 1 {vss vss} {vss}}
    {2 4 4 {o1 cs m cs o1} {atap rtap rtap atap}}
    {2 4 1 {vss vss} {vss}}
    {0.42 2 1 {ok_a vss} {o1}}
    {0.42 1 1 {bad_a vss} {ok_a}}
}
# the pair's mirror and inverters, the bias diode, the ltap detector's pull-up
island p avdd {
    {1 4 2 {m avdd o1} {m m}}
    {0.42 2 1 {avdd ok_a} {o1}}
    {0.42 1 1 {avdd bad_a} {ok_a}}
    {1 8 1 {avdd pb} {pb}}
    {0.42 2 1 {avdd ok_l} {bl}}
    {0.75 8 1 {avdd bl} {pb}}
}
# ltap and vref detectors
island n vss {
    {0.42 8 1 {bl vss} {ltap}}
    {0.42 2 1 {ok_l vss} {bl}}
    {0.42 2 1 {ok_v vss} {bv}}
    {0.42 20 1 {bv vss} {rtap}}
}
# vref pull-up, the nand and the delay's PMOS, then the dvdd detector's pull-up
island p avdd {
    {0.75 8 1 {avdd bv} {pb}}
    {0.42 2 1 {avdd ok_v} {bv}}
    {0.42 1 4 {clear avdd clear avdd clear} {ok_a ok_l ok_v ok_d}}
    {0.42 0.5 1 {avdd tr} {clear}}
    {1.2 4 1 {avdd late} {timer}}
    {0.42 0.5 1 {avdd ready} {late}}
    {0.42 1 1 {avdd bad_d} {ok_d}}
    {0.42 2 1 {avdd ok_d} {bd}}
    {0.75 8 1 {avdd bd} {pb}}
}
# dvdd detector, the nand's stack, the delay and the reset logic
island n vss {
    {0.42 8 1 {bd vss} {dtap}}
    {0.42 2 1 {ok_d vss} {bd}}
    {0.42 1 1 {bad_d vss} {ok_d}}
    {1 0.5 4 {clear - - - vss} {ok_a ok_l ok_v ok_d}}
    {2 0.5 1 {timer vss} {clear}}
    {0.42 4 1 {late vss} {timer}}
    {2 0.5 1 {ready vss} {late}}
    {1 0.5 2 {hold - vss} {ready ltap}}
    {1 0.5 1 {rst_n vss} {hold}}
}
# the reference chain, gates on vss
island p avdd {
    {0.42 20 6 {avdd - - - - - nb} {vss vss vss vss vss vss}}
}
# the reset driver on dvdd, a well of its own
island p dvdd {
    {1 0.5 1 {dvdd hold} {ready}}
    {0.42 0.5 1 {dvdd hold} {ltap}}
    {2 0.5 1 {dvdd rst_n} {hold}}
}

# resistor banks: bars joined in series at alternate heads, each segment's ends taken to bands
# Each segment is {name units net_at_left side_at_left net_at_right}; a segment of an odd number
# of units ends on the other side.
proc bank {cell x0 y0 l w nbars segments levels_name tie_level} {
    upvar #0 $levels_name lv
    set pitch [expr {$w + 0.48}]
    set hw [expr {$w > 0.5 ? 0.295 : 0.125}]
    set h0 [expr {$l / 2.0 - 0.055}]
    set h1 [expr {$l / 2.0 + 2.05}]
    set guard_x [expr {$nbars * $pitch / 2.0 + 0.325}]
    set guard_y [expr {$l / 2.0 + 2.25}]
    place $cell $x0 $y0
    set i 0
    set placed {}
    foreach segment $segments {
        lassign $segment name n left side right
        set first $i
        set last [expr {$i + $n - 1}]
        set i [expr {$i + $n}]
        for {set k $first} {$k <= $last} {incr k} {
            lappend placed $name [expr {$x0 + ($k - ($nbars - 1) / 2.0) * $pitch}]
        }
        if {$name eq "dummy"} {
            continue
        }
        set xa [expr {$x0 + ($first - ($nbars - 1) / 2.0) * $pitch}]
        set xb [expr {$x0 + ($last - ($nbars - 1) / 2.0) * $pitch}]
        # joins
        set at [expr {$side eq "top" ? -1 : 1}]
        for {set k $first} {$k < $last} {incr k} {
            set xk [expr {$x0 + ($k - ($nbars - 1) / 2.0) * $pitch}]
            set ya [expr {$y0 + $at * $h0}]
            set yb [expr {$y0 + $at * $h1}]
            rect metal1 [expr {$xk - $hw}] [expr {min($ya, $yb)}] [expr {$xk + $pitch + $hw}] [expr {max($ya, $yb)}]
            set at [expr {-$at}]
        }
        set other [expr {$n % 2 ? ($side eq "top" ? "bottom" : "top") : $side}]
        foreach x [list $xa $xb] net [list $left $right] end [list $side $other] {
            lassign $lv($net) b0 b1
            if {$end eq "top"} {
                rect metal1 [expr {$x - $hw}] [expr {$y0 + $h0}] [expr {$x + $hw}] $b1
            } else {
                rect metal1 [expr {$x - $hw}] $b0 [expr {$x + $hw}] [expr {$y0 - $h0}]
            }
            land $net $lv($net) $x
        }
    }
    if {$i != $nbars} {
        error "$cell: segments hold $i bars, not $nbars"
    }

    # guard ring on vss, the dummies tied to it at both heads
    set left [expr {$x0 - $guard_x}]
    set right [expr {$x0 + $guard_x}]
    foreach x [list $left $right] {
        mcon [expr {$x - 0.085}] [expr {$y0 - $guard_y + 0.3}] [expr {$x + 0.085}] [expr {$y0 + $guard_y - 0.3}]
    }
    set dummies [lsearch -all -exact $placed dummy]
    foreach index $dummies {
        set x [lindex $placed [expr {$index + 1}]]
        set edge [expr {$x < $x0 ? $left : $right}]
        foreach sign {1 -1} {
            rect metal1 [expr {min($x - $hw, $edge - 0.115)}] [expr {$y0 + $sign * ($h0 + 0.25)}] \
                        [expr {max($x + $hw, $edge + 0.115)}] [expr {$y0 + $sign * ($h1 - 0.25)}]
        }
    }
    lassign $lv($tie_level) b0 b1
    foreach x [list $left $right] {
        if {$b0 > $y0} {
            rect metal1 [expr {$x - 0.15}] [expr {$y0 + $guard_y - 1.0}] [expr {$x + 0.15}] $b1
        } else {
            rect metal1 [expr {$x - 0.15}] $b0 [expr {$x + 0.15}] [expr {$y0 - $guard_y + 1.0}]
        }
        land vss $lv($tie_level) $x
    }
    return $placed
}

# The avdd and vref dividers share one bank. Each resistor is split in two halves placed mirror
# images about the centre bar (RAH), so that every resistor's centroid is the bank's centre and a
# linear gradient cancels in both tap ratios.
set x_av 120.0
set y_bank 58.5
set placed [bank $bank_av $x_av $y_bank 40 0.35 281 {
    {dummy 2}
    {RV1 31 vref top rv1_mid}
    {RA1 43 avdd bottom ra1_mid}
    {RV2 31 rtap top rv2_mid}
    {RA3 30 ltap bottom ra3_mid}
    {RA2 3 atap bottom ra2_mid}
    {RAH 1 vss top hb}
    {RA2 3 ra2_mid top ltap}
    {RA3 30 ra3_mid bottom hb}
    {RV2 31 rv2_mid bottom vss}
    {RA1 43 ra1_mid top atap}
    {RV1 31 rv1_mid bottom rtap}
    {dummy 2}
} bank_level vss]

# centroid check
foreach {name x} $placed {
    if {$name eq "dummy"} {
        continue
    }
    if {![info exists sum($name)]} {
        set sum($name) 0.0
        set count($name) 0
    }
    set sum($name) [expr {$sum($name) + $x}]
    incr count($name)
}
foreach name {RA1 RA2 RA3 RAH RV1 RV2} units {86 6 60 1 62 62} {
    if {$count($name) != $units} {
        error "$name has $count($name) units, not $units"
    }
    set centroid [expr {$sum($name) / $count($name) - $x_av}]
    if {abs($centroid) > 1e-6} {
        error "centroid of $name is $centroid um off the bank's centre"
    }
}

# dvdd divider, a bank of its own: only its ratio and the threshold matter
set x_d [expr {$x_av + 281 * 0.83 / 2.0 + 3.0 + 86 * 0.83 / 2.0 + 0.65}]
bank $bank_d $x_d $y_bank 40 0.35 86 {
    {dummy 1}
    {RD1 20 dvdd top dtap}
    {RD2 55 dtap top hd}
    {RDH 9 hd bottom vss}
    {dummy 1}
} bank_level vss

# timer resistor, 90 bars of 100 um in series, ends on top
set x_rc 60.0
set y_rc -86.3
bank $bank_rc $x_rc $y_rc 100 0.69 92 {
    {dummy 1}
    {RC 90 tr top timer}
    {dummy 1}
} low_level vss

# timer caps, 2 x 2: top plates joined on metal4 and taken up to the timer band, bottom plates
# merged on metal3 and tabbed up to vss. Magic extracts about 220 fF between the plates of each
# 50 x 50 um cap on top of the device (the kit's area term), which lengthens the delay by about 4%.
set x_cap 180.0
set y_cap -84.7
foreach {dx dy} {-26.5 25.5 26.5 25.5 -26.5 -25.5 26.5 -25.5} {
    box values 0 0 0 0
    if {$dx < 0} {
        getcell por_cap h child 0 0 parent [um [expr {$x_cap + $dx}]] [um [expr {$y_cap + $dy}]]
    } else {
        getcell por_cap child 0 0 parent [um [expr {$x_cap + $dx}]] [um [expr {$y_cap + $dy}]]
    }
}
rect metal3 [expr {$x_cap - 1.0}] [expr {$y_cap - 50.0}] [expr {$x_cap + 1.0}] [expr {$y_cap + 50.0}]
rect metal3 [expr {$x_cap - 52.0}] [expr {$y_cap - 0.6}] [expr {$x_cap + 52.0}] [expr {$y_cap + 0.6}]
foreach dy {25.5 -25.5} {
    rect metal4 [expr {$x_cap - 2.0}] [expr {$y_cap + $dy - 5.0}] [expr {$x_cap + 2.0}] [expr {$y_cap + $dy + 5.0}]
}
foreach dx {-26.5 26.5} {
    rect metal4 [expr {$x_cap + $dx - 5.0}] [expr {$y_cap - 2.0}] [expr {$x_cap + $dx + 5.0}] [expr {$y_cap + 2.0}]
}
set x_stub [expr {$x_cap + 10.0}]
lassign $low_level(timer) b0 b1
rect metal4 [expr {$x_stub - 1.2}] [expr {$y_cap + 48.0}] [expr {$x_stub + 1.2}] [expr {$b1 + 0.4}]
rect metal3 [expr {$x_stub - 1.4}] [expr {$b0 - 0.75}] [expr {$x_stub + 1.4}] [expr {$b1 + 0.4}]
via3 [expr {$x_stub - 1.0}] [expr {$b0 - 0.5}] [expr {$x_stub - 0.4}] [expr {$b1 + 0.1}]
via2 [expr {$x_stub + 0.2}] [expr {$b0 + 0.05}] [expr {$x_stub + 1.0}] [expr {$b1 - 0.05}]
touch timer $low_level(timer) $x_stub
set x_tab [expr {$x_cap + 40.0}]
lassign $low_level(vss) b0 b1
rect metal3 [expr {$x_tab - 0.6}] [expr {$y_cap + 50.0}] [expr {$x_tab + 0.6}] $b1
via2 [expr {$x_tab - 0.4}] [expr {$b0 + 0.05}] [expr {$x_tab + 0.4}] [expr {$b1 - 0.05}]
touch vss $low_level(vss) $x_tab

# Risers: a metal3 column for each net with bands on more than one level, placed near the middle
# of the net's own bands, so that the high-impedance detector nodes carry no long wire. Columns
# share a slot where their spans do not meet, and keep clear of the caps' metal3 tabs.
set ports {avdd dvdd vref vss rst_n}
foreach key [array names bands] {
    lassign $key net y0 y1
    lassign $bands($key) x0 x1
    lappend levels_of($net) $key
    lappend middles($net) [expr {($x0 + $x1) / 2.0}]
    lappend spans($net) $y0 $y1
}
set tabs [list timer [expr {$x_stub - 2.5}] [expr {$x_stub + 2.5}] vss [expr {$x_tab - 2.0}] [expr {$x_tab + 2.0}]]
set channel {}
foreach net [lsort [array names levels_of]] {
    if {[llength $levels_of($net)] > 1 || $net in $ports} {
        set total 0.0
        foreach x $middles($net) {
            set total [expr {$total + $x}]
        }
        lappend channel [list $net [expr {$total / [llength $middles($net)]}]]
    }
}
set slot_pitch 2.2
foreach entry [lsort -real -index 1 $channel] {
    lassign $entry net wanted
    set ys [lsort -real $spans($net)]
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    set home [expr {round($wanted / $slot_pitch)}]
    for {set step 0} {$step < 400} {incr step} {
        set slot [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set xc [expr {$slot * $slot_pitch}]
        set free 1
        if {[info exists taken($slot)]} {
            foreach {a b} $taken($slot) {
                if {$lo < $b + 1.0 && $hi > $a - 1.0} {
                    set free 0
                }
            }
        }
        foreach {owner x0 x1} $tabs {
            if {$owner ne $net && $lo < -29.5 && $xc > $x0 && $xc < $x1} {
                set free 0
            }
        }
        if {$free} {
            break
        }
    }
    lappend taken($slot) $lo $hi
    set column($net) $xc
}
set channel [lmap entry $channel {lindex $entry 0}]
draw_bands $channel

# ports, in the schematic's order, and the detector outputs that the benches probe
foreach net $ports {
    set xc $column($net)
    pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
}
foreach net {ok_a ok_d ok_v} {
    lassign $net_level($net) y0 y1
    set xc $column($net)
    area [expr {$xc - 0.4}] $y0 [expr {$xc + 0.4}] $y1
    label $net c metal2
}

save por
foreach cell [concat $cells por_cap] {
    load $cell
    save $cell
}
load por
gds write por

} message]} {
    puts stderr "por.tcl: $message"
    exit 1
}
quit -noprompt
