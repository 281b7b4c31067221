# dac layout: both ladders in one row of 548 units about one centre line, switches in a row below

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load dac -silent

# fbnet's unit, so that the DAC's R matches R2
set unit_l 423.5
set bars 550
set row [poly_bank $unit_l $bars]
set pswitch [pmos 6 0.5 1]    ;# every switch to vref, 6/0.5
set nswitch [nmos 2 0.5 1 0]  ;# every switch to vss, 2/0.5, gate pad on top only
select top cell
edit

# row geometry as the generator draws it, about the row's origin
set bar_pitch 1.17
set h0 [expr {$unit_l / 2 - 0.055}]
set h1 [expr {$unit_l / 2 + 2.05}]
set guard_x [expr {$bars * $bar_pitch / 2 + 0.325}]
set guard_y [expr {$unit_l / 2 + 2.645}]

proc bar_x {i} {
    global bars bar_pitch
    return [expr {($i - ($bars - 1) / 2.0) * $bar_pitch}]
}

# metal2 rows beside the heads: row 0 nearest the row of bars
proc track {side r} {
    if {$side > 0} {
        set y0 [expr {216.0 + $r}]
        return [list $y0 [expr {$y0 + 0.5}]]
    }
    set y1 [expr {-216.0 - $r}]
    return [list [expr {$y1 - 0.5}] $y1]
}

# heads of two neighbouring bars joined on one side
proc join_heads {a b side} {
    global h0 h1
    if {abs($a - $b) != 1} {
        error "bars $a and $b are not neighbours"
    }
    set x0 [expr {min([bar_x $a], [bar_x $b]) - 0.295}]
    set x1 [expr {max([bar_x $a], [bar_x $b]) + 0.295}]
    if {$side > 0} {
        rect metal1 $x0 $h0 $x1 $h1
    } else {
        rect metal1 $x0 [expr {-$h1}] $x1 [expr {-$h0}]
    }
}

# units in series, each entering on the side the one before it left; returns the last exit side
proc walk {slots side} {
    for {set i 0} {$i < [llength $slots] - 1} {incr i} {
        set side [expr {-$side}]
        join_heads [lindex $slots $i] [lindex $slots [expr {$i + 1}]] $side
    }
    return [expr {-$side}]
}

# a head out to its net's row
proc exit_head {slot side net r} {
    global h0
    set x [bar_x $slot]
    set band [track $side $r]
    if {$side > 0} {
        rect metal1 [expr {$x - 0.3}] $h0 [expr {$x + 0.3}] [lindex $band 1]
    } else {
        rect metal1 [expr {$x - 0.3}] [lindex $band 0] [expr {$x + 0.3}] [expr {-$h0}]
    }
    land $net $band $x
}

# switch row: p switches in one n-well on vref, n switches in one p-tap ring, gates between
set y_switch -259.0
set y_p [expr {$y_switch - 5.0}]
set y_n [expr {$y_switch - 14.8}]
set vref_band [list [expr {$y_p + 0.3}] [expr {$y_p + 2.5}]]
set vss_band [list [expr {$y_n - 0.1}] [expr {$y_n + 0.9}]]
set pdrain_band [list [expr {$y_p - 2.5}] [expr {$y_p - 2.0}]]
set ndrain_band [list [expr {$y_n - 0.9}] [expr {$y_n - 0.4}]]
set control_band [list [expr {$y_switch - 11.7}] [expr {$y_switch - 11.2}]]
set pin_y [expr {$y_switch - 19.5}]
set ring_x 321.0

# One leg's switches at x, its drain reached by a vertical at drop_x from y_top. kind is pair, or
# n for a switch to vss alone. The control goes down to a pin on metal3 at the block's edge.
proc leg_switch {x drop_x y_top drain control kind} {
    global pswitch nswitch y_p y_n vref_band vss_band pdrain_band ndrain_band control_band pin_y
    global row_band gate_band
    array unset row_band
    array unset gate_band
    set gate_band($control) $control_band
    if {$kind eq "pair"} {
        set row_band(vref) $vref_band
        set row_band($drain) $pdrain_band
        set strips [expr {$drop_x < $x ? [list $drain vref] : [list vref $drain]}]
        mos_unit $pswitch p $x $y_p 6 0.5 1 $strips [list down $control]
        land $drain $pdrain_band $drop_x
    }
    set row_band(vss) $vss_band
    set row_band($drain) $ndrain_band
    set strips [expr {$drop_x < $x ? [list $drain vss] : [list vss $drain]}]
    mos_unit $nswitch n $x $y_n 2 0.5 1 $strips [list up $control]
    land $drain $ndrain_band $drop_x
    rect metal1 [expr {$drop_x - 0.3}] [lindex $ndrain_band 0] [expr {$drop_x + 0.3}] $y_top

    lassign $control_band y0 y1
    via2 [expr {$x - 0.2}] [expr {$y0 + 0.05}] [expr {$x + 0.2}] [expr {$y1 - 0.05}]
    rect metal3 [expr {$x - 0.4}] $pin_y [expr {$x + 0.4}] $y1
    pin $control metal3 [expr {$x - 0.4}] $pin_y [expr {$x + 0.4}] [expr {$pin_y + 0.8}]
}

place $row 0 0

# placement
# Slots 1 to 240 and 309 to 548 hold 30 groups of 8 units a side, group g counted outwards from
# the centre. Thermometer leg k of ladder p takes group 2j on both sides and leg k of ladder n
# group 2j+1, so every leg's 16 units lie mirrored about the centre line. j runs inner and outer
# by turns, so that a bowl-shaped gradient does not pile up along the code.
set pair_order {0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}
set inner_left 240

proc group_slots {g side} {
    global inner_left bars
    set slots {}
    for {set i 0} {$i < 8} {incr i} {
        set left [expr {$inner_left - 8 * $g - $i}]
        lappend slots [expr {$side < 0 ? $left : $bars - 1 - $left}]
    }
    return $slots
}

# group centre's distance from the centre line
proc group_distance {g} {
    global inner_left bars bar_pitch
    return [expr {abs([bar_x [expr {$inner_left - 8 * $g - 3.5}]])}]
}

# The two ladders' binary sections mirror each other in slots 241 to 308, ladder p on the left.
# Their order from the outside in: the series chain (15 units to the output, then the five series
# units and the termination's two), then the six bits' two units each.
set binary_order {x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 r4 r3 r2 r1 r0 ta tb
                  b0a b0b b1a b1b b2a b2b b3a b3b b4a b4b b5a b5b}

foreach ladder {p n} side {-1 1} offset {0 1} out {fbp fbn} out_row {0 1} {
    # thermometer legs: switch, group A outwards in, strap, group B inwards out, output
    foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        set g [expr {2 * [lindex $pair_order $k] + $offset}]
        set a [lreverse [group_slots $g $side]]
        set b [group_slots $g [expr {-$side}]]
        lappend leg_slots($ladder$k) {*}$a {*}$b
        walk $a -1
        walk $b -1
        set strap_row [expr {2 + $g}]
        exit_head [lindex $a end] -1 ${ladder}strap$k $strap_row
        exit_head [lindex $b 0] -1 ${ladder}strap$k $strap_row
        exit_head [lindex $b end] -1 $out $out_row
        set control [expr {$ladder eq "p" ? "ctlb$k" : "ctl$k"}]
        leg_switch [expr {$side * [group_distance $g]}] [bar_x [lindex $a 0]] -$h0 ${ladder}l$k $control pair
    }

    # binary section
    foreach name $binary_order i [lsearch -all $binary_order *] {
        set left [expr {241 + $i}]
        set slot($name) [expr {$side < 0 ? $left : $bars - 1 - $left}]
        lappend binary_slots([string trimright $name ab]) $slot($name)
    }
    set chain {}
    foreach name [lrange $binary_order 0 21] {
        lappend chain $slot($name)
    }
    walk $chain -1
    exit_head $slot(x1) -1 $out $out_row

    # taps on the shared heads of the chain to each bit's first unit
    foreach {tap bit head r} {5 b5a r4 0  3 b3a r2 1  1 b1a r0 2} {
        exit_head $slot($head) 1 ${ladder}n$tap $r
        exit_head $slot($bit) 1 ${ladder}n$tap $r
    }
    foreach {tap bit head r} {4 b4a r3 32  2 b2a r1 33  0 b0a ta 34} {
        exit_head $slot($head) -1 ${ladder}n$tap $r
        exit_head $slot($bit) -1 ${ladder}n$tap $r
    }

    # Bits 1, 3 and 5 end on the top heads, so each goes down to the switch row on metal3 over its
    # own second unit. Those six units are the only ones under metal, a shift that the
    # capacitance-only extraction cannot show.
    foreach bit {0 1 2 3 4 5} {
        set first $slot(b${bit}a)
        set second $slot(b${bit}b)
        set far [expr {$bit % 2 ? -1 : 1}]
        join_heads $first $second $far
        if {$bit % 2 == 0} {
            continue
        }
        set x [bar_x $second]
        set y_top [expr {$h0 + 0.3}]
        set y_low [expr {-$guard_y - 1.1}]
        via1 [expr {$x - 0.13}] $y_top [expr {$x + 0.13}] [expr {$h1 - 0.3}]
        via2 [expr {$x - 0.15}] $y_top [expr {$x + 0.15}] [expr {$h1 - 0.3}]
        rect metal3 [expr {$x - 0.3}] [expr {$y_low - 0.1}] [expr {$x + 0.3}] [expr {$h1 - 0.2}]
        via2 [expr {$x - 0.15}] $y_low [expr {$x + 0.15}] [expr {$y_low + 0.6}]
        via1 [expr {$x - 0.13}] $y_low [expr {$x + 0.13}] [expr {$y_low + 0.6}]
        rect metal1 [expr {$x - 0.3}] [lindex [track -1 [expr {36 + $bit}]] 0] \
                    [expr {$x + 0.3}] [expr {$y_low + 0.7}]
        land ${ladder}bs$bit [track -1 [expr {36 + $bit}]] $x
    }
    foreach bit {0 2 4} {
        exit_head $slot(b${bit}b) -1 ${ladder}bs$bit [expr {36 + $bit}]
    }
    exit_head $slot(tb) -1 ${ladder}ts 35

    # Their switches sit two a group under the nearest groups that have none, each reached from
    # its row by a vertical beside it.
    set feeds [list ${ladder}ts 35 ${ladder}bs0 36 ${ladder}bs1 37 ${ladder}bs2 38 \
                    ${ladder}bs3 39 ${ladder}bs4 40 ${ladder}bs5 41]
    set controls [expr {$ladder eq "p" ? {ctlb21 ctlb15 ctlb16 ctlb17 ctlb18 ctlb19 ctlb20} \
                                        : {avdd ctl15 ctl16 ctl17 ctl18 ctl19 ctl20}}]
    foreach {net r} $feeds control $controls place {0 1 2 3 4 5 6} {
        set g [expr {1 - $offset + 2 * ($place / 2)}]
        set turn [expr {$place % 2 ? 1 : -1}]
        set x [expr {$side * ([group_distance $g] + $turn * 2.34)}]
        set drop_x [expr {$side * ([group_distance $g] + $turn * 3.84)}]
        land $net [track -1 $r] $drop_x
        set kind [expr {$ladder eq "n" && $net eq "nts" ? "n" : "pair"}]
        leg_switch $x $drop_x [lindex [track -1 $r] 1] $net $control $kind
    }
}

# centroids
# Every thermometer leg spans both ladders' halves, so each must sit on the centre line itself. The
# binary units of ladder p mirror those of ladder n, so each bit's differential weight, the sum of
# its p and n parts, has its centroid there too.
set tolerance 0.01
foreach name [array names leg_slots] {
    set sum 0.0
    foreach i $leg_slots($name) {
        set sum [expr {$sum + [bar_x $i]}]
    }
    if {[llength $leg_slots($name)] != 16} {
        error "leg $name has [llength $leg_slots($name)] units"
    }
    set centroid [expr {$sum / [llength $leg_slots($name)]}]
    if {abs($centroid) > $tolerance} {
        error "leg $name has its centroid at $centroid um, off the centre line"
    }
}
foreach name [array names binary_slots] {
    set sum 0.0
    foreach i $binary_slots($name) {
        set sum [expr {$sum + [bar_x $i]}]
    }
    set centroid [expr {$sum / [llength $binary_slots($name)]}]
    if {abs($centroid) > $tolerance} {
        error "binary units $name have their centroid at $centroid um, off the centre line"
    }
}
puts "centroids: [array size leg_slots] legs and [array size binary_slots] binary groups within $tolerance um"

# guard ring strapped on its long sides and down to the vss band, dummies tied to it
foreach sign {-1 1} {
    set x [expr {$sign * $guard_x}]
    mcon [expr {$x - 0.085}] [expr {-$guard_y + 0.3}] [expr {$x + 0.085}] [expr {$guard_y - 0.3}]
    rect metal1 [expr {$x - 0.15}] [lindex $vss_band 0] [expr {$x + 0.15}] [expr {-$guard_y + 0.3}]
    land vss $vss_band $x
    set dummy [bar_x [expr {$sign < 0 ? 0 : $bars - 1}]]
    foreach side {1 -1} {
        rect metal1 [expr {min($x, $dummy - 0.295)}] [expr {$side > 0 ? $h0 : -$h1}] \
                    [expr {max($x, $dummy + 0.295)}] [expr {$side > 0 ? $h1 : -$h0}]
    }
}

# switch rings: the n-well on vref, the p-taps on vss
set nwell_top [expr {$y_switch}]
set nwell_bottom [expr {$y_switch - 9.6}]
nwell_ring [expr {-$ring_x}] $nwell_bottom $ring_x $nwell_top
set ptap_top [expr {$y_switch - 12.3}]
set ptap_bottom [expr {$y_switch - 17.5}]
ptap_ring [expr {-$ring_x}] $ptap_bottom $ring_x $ptap_top
foreach x [list [expr {-$ring_x}] $ring_x] {
    strap vref $vref_band $x
    strap vss $vss_band $x
}

# outputs reach both ends of the block
foreach net {fbp fbn} r {0 1} {
    foreach x [list [expr {-$ring_x}] $ring_x] {
        touch $net [track -1 $r] $x
    }
}

draw_bands

# ports not on a switch: supplies and outputs at the left end, ctl21 unused
lassign $vref_band y0 y1
pin vref metal2 [expr {-$ring_x - 0.45}] $y0 [expr {-$ring_x + 0.55}] $y1
lassign $vss_band y0 y1
pin vss metal2 [expr {-$guard_x - 0.45}] $y0 [expr {-$guard_x + 0.55}] $y1
foreach net {fbp fbn} r {0 1} {
    lassign [track -1 $r] y0 y1
    pin $net metal2 [expr {-$ring_x - 0.45}] $y0 [expr {-$ring_x + 0.55}] $y1
}
set spare_x [expr {[group_distance 0] + 6.0}]
rect metal3 [expr {$spare_x - 0.4}] $pin_y [expr {$spare_x + 0.4}] [expr {$pin_y + 0.8}]
pin ctl21 metal3 [expr {$spare_x - 0.4}] $pin_y [expr {$spare_x + 0.4}] [expr {$pin_y + 0.8}]

save dac
foreach cell [list $row $pswitch $nswitch] {
    load $cell
    save $cell
}
load dac
gds write dac

} message]} {
    puts stderr "dac.tcl: $message"
    exit 1
}
quit -noprompt
