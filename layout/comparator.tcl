# comparator layout: latch rows below, the preamp's input quad above, loads in a bank on the left

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load comparator -silent

set dummy_unit [pmos 50 2 1 0]  ;# input quad's dummies
set input_unit [pmos 50 2 1 0]  ;# MIP, MIN: four 50/2 units a side
set tail_unit  [pmos 10 2 1 0]  ;# MT, MB0
set switch_p8  [pmos 8 0.5 1 0] ;# MST
set latch_p8   [pmos 8 1 1 0]   ;# ML1, ML2
set switch_p4  [pmos 4 0.5 1 0] ;# MLE, MLC
set switch_p2  [pmos 2 0.5 1 0] ;# MSB, ML3, ML4, MOP
set switch_p1  [pmos 1 0.5 1 0] ;# MPE, MI3P, MI4P
set inv_p084   [pmos 0.84 0.5 1 0] ;# MI1P, MI2P
set keep_p     [pmos 0.42 0.5 1 0] ;# MBP, MQP
set switch_n1  [nmos 1 0.5 1 0] ;# ML5, ML6, MR1 to MR4, MS, MR, MNE, MON
set inv_n05    [nmos 0.5 0.5 1 0]  ;# MI3N, MI4N
set keep_n     [nmos 0.42 0.5 1 0] ;# MI1N, MI2N, MBN, MQN
# RA and RB, six bars of 106 um each in series
set bar_l 106.0
set bars 14
set bank [poly_bank $bar_l $bars]
select top cell
edit

# Every row has its source and drain bands below the devices and its gate bands above, so the rows
# stack without crossing. A net that leaves its row lands on a metal3 riser in a channel at either
# side. Each of the two halves' nets has a riser in both channels, so that its bands span the same
# length as its partner's, and the slots of each row read the same from either end once p and n
# are exchanged, with the clock and the latch's tail on the centre slot. A first cut with one riser
# a net and packed slots read 1.3 mV of offset at tt, nominal, mostly from the clock's coupling
# into one latch node. Each row's ring closes round its devices alone, so that every diffusion
# lies near a tap.
set band_pitch 1.5
set slot_gap 1.5

set left_nets  {pa pb xp xn lp lq xpb xnb set rst q qb vss en enb dvdd inp}
set right_nets {pb pa xn xp lq lp xnb xpb rst set qb q avdd clk bias tail out inn}
set channel_x 44.0
set column_pitch 2.2
foreach sign {-1 1} nets [list $left_nets $right_nets] {
    set i 0
    foreach net $nets {
        lappend column($net) [expr {$sign * ($channel_x + $i * $column_pitch)}]
        incr i
    }
}

# latch and buffer NMOS, mirrored about x = 0; sources outside, drains inside
set units {}
foreach {cell x left right} {
    switch_n1  1.5 {vss xp xn} {xn vss xp}
    switch_n1  4.0 {vss xp clk} {xn vss clk}
    switch_n1  6.5 {vss lp clk} {lq vss clk}
    keep_n     9.0 {vss xpb xp} {xnb vss xn}
    inv_n05   11.5 {vss set xpb} {rst vss xnb}
    switch_n1 14.0 {vss qb set} {q vss rst}
    keep_n    16.5 {vss qb q} {q vss qb}
    switch_n1 19.0 {vss enb en} {out vss qb}
} {
    set w [dict get {switch_n1 1 inv_n05 0.5 keep_n 0.42} $cell]
    lassign $left s d g
    lappend units [list [set $cell] n [expr {-$x}] $w 0.5 [list $s $d] [list up $g]]
    lassign $right d s g
    lappend units [list [set $cell] n $x $w 0.5 [list $d $s] [list up $g]]
}
set ring_n 21.5
set orders {
    sd {qb set xpb lp xp vss xn lq xnb rst q enb out}
    gate {q set xpb xp clk xn xnb rst qb en}
}
set top [build_row latch_n 0.0 $units [list [list strap vss [expr {-$ring_n}]] [list strap vss $ring_n]] $orders]
ptap_ring [expr {-$ring_n}] $ring_low(latch_n) $ring_n $ring_high(latch_n)

# latch PMOS about the clocked tail, enables and the preamp's bias on the left and right; the SR
# latch's PMOS on dvdd in a well of their own at the left end
set units {}
lappend units [list $switch_p4 p 0.0 4 0.5 {le lt} {up clk}]
foreach {cell x w l left right} {
    latch_p8  3.0 8 1   {lt lp pa}  {lq lt pb}
    switch_p2 6.0 2 0.5 {lp xp xn}  {xn lq xp}
    inv_p084  8.5 0.84 0.5 {avdd xpb xp} {xnb avdd xn}
    switch_p1 11.0 1 0.5 {avdd set xpb} {rst avdd xnb}
} {
    lassign $left s d g
    lappend units [list [set $cell] p [expr {-$x}] $w $l [list $s $d] [list up $g]]
    lassign $right d s g
    lappend units [list [set $cell] p $x $w $l [list $d $s] [list up $g]]
}
lappend units [list $switch_p4 p -13.5 4 0.5 {avdd le} {up enb}]
lappend units [list $switch_p1 p -16.0 1 0.5 {avdd enb} {up en}]
lappend units [list $switch_p2 p -18.5 2 0.5 {avdd sb} {up enb}]
lappend units [list $tail_unit p -22.0 10 2 {sb bias} {up bias}]
lappend units [list $switch_p8 p 13.5 8 0.5 {st avdd} {up enb}]
foreach x {17.0 21.0 25.0 29.0} {
    lappend units [list $tail_unit p $x 10 2 {tail st} {up bias}]
}
lappend units [list $keep_p p -36.5 0.42 0.5 {dvdd qb} {up q}]
lappend units [list $keep_p p -34.0 0.42 0.5 {q dvdd} {up qb}]
lappend units [list $switch_p2 p -39.0 2 0.5 {dvdd out} {up qb}]
set well_x0 -25.0
set well_x1 32.0
set dvdd_x0 -41.5
set dvdd_x1 -31.5
set y_p [expr {$top + 3.0}]
set orders {
    sd {avdd sb set xpb lp xp lt xn lq xnb rst st le bias tail dvdd q qb out enb}
    gate {bias enb xpb pa xp clk xn pb xnb en q qb}
}
set top [build_row latch_p $y_p $units [list [list strap avdd $well_x1] [list strap dvdd $dvdd_x0]] $orders]
nwell_ring $well_x0 $ring_low(latch_p) $well_x1 $ring_high(latch_p)
nwell_ring $dvdd_x0 $ring_low(latch_p) $dvdd_x1 $ring_high(latch_p)

# Two rows of the input quad, D A B B A D over D B A A B D, so that both sides share the centroid
# in x and y; the load bank left of the channel lands its ends on the lower row's bands.
set bank_x -80.0
set bar_pitch 1.17
set guard_x [expr {$bars * $bar_pitch / 2 + 0.325}]
proc bar_x {i} {
    global bars bar_pitch bank_x
    return [expr {$bank_x + ($i - ($bars - 1) / 2.0) * $bar_pitch}]
}
set quad_x {-11.25 -6.75 -2.25 2.25 6.75 11.25}
set quad_ring 14.0
foreach name {input_low input_high} order {{D A B B A D} {D B A A B D}} {
    set units {}
    foreach role $order x $quad_x {
        switch $role {
            D { lappend units [list $dummy_unit p $x 50 2 {avdd avdd} {tie 0}] }
            A { lappend units [list $input_unit p $x 50 2 {tail pa} {up inp}] }
            B { lappend units [list $input_unit p $x 50 2 {pb tail} {up inn}] }
        }
    }
    set extras [list [list strap avdd $quad_ring] [list strap avdd [expr {-$quad_ring}]]]
    if {$name eq "input_low"} {
        foreach {i net} {1 pa 2 pb 11 vss 12 vss} {
            lappend extras [list sd $net [bar_x $i]]
        }
        lappend extras [list sd vss [expr {$bank_x - $guard_x}]] [list sd vss [expr {$bank_x + $guard_x}]]
    }
    set y_row [expr {$top + 3.0}]
    set orders [dict create sd [expr {$name eq "input_low" ? {avdd pa tail pb vss} : {avdd pa tail pb}}] gate {inp inn}]
    set top [build_row $name $y_row $units $extras $orders]
    nwell_ring [expr {-$quad_ring}] $ring_low($name) $quad_ring $ring_high($name)
}

# load bank: bars 1 to 12 are A B B A A B B A A B B A, a dummy at each end. Each resistor's bars
# join in series, top and bottom in turn; a join over the other resistor's bars runs on metal2.
set bank_bottom [expr {$row_bottom(input_low) + 0.5}]
set bank_y [expr {$bank_bottom + $bar_l / 2 + 2.25}]
place $bank $bank_x $bank_y
set head [list [expr {$bar_l / 2 - 0.055}] [expr {$bar_l / 2 + 2.05}]]
lassign $head h0 h1
proc head {i side} {
    global bank_y h0 h1
    if {$side > 0} {
        return [list [expr {$bank_y + $h0}] [expr {$bank_y + $h1}]]
    }
    return [list [expr {$bank_y - $h1}] [expr {$bank_y - $h0}]]
}
proc strap_heads {i j side} {
    lassign [head $i $side] y0 y1
    rect metal1 [expr {[bar_x $i] - 0.295}] $y0 [expr {[bar_x $j] + 0.295}] $y1
}
proc jump_heads {i j side} {
    lassign [head $i $side] y0 y1
    set yc [expr {($y0 + $y1) / 2}]
    foreach k [list $i $j] {
        via1 [expr {[bar_x $k] - 0.13}] [expr {$yc - 0.3}] [expr {[bar_x $k] + 0.13}] [expr {$yc + 0.3}]
    }
    rect metal2 [expr {[bar_x $i] - 0.3}] [expr {$yc - 0.4}] [expr {[bar_x $j] + 0.3}] [expr {$yc + 0.4}]
}
foreach {i j side} {2 3 1  6 7 1  10 11 1  4 5 -1  8 9 -1} {
    strap_heads $i $j $side
}
foreach {i j side} {1 4 1  5 8 1  9 12 1  3 6 -1  7 10 -1} {
    jump_heads $i $j $side
}
foreach {i net} {1 pa 2 pb 11 vss 12 vss} {
    lassign $slot_y(input_low,sd,$net) b0 b1
    set x [bar_x $i]
    lassign [head $i -1] y0 y1
    rect metal1 [expr {$x - 0.295}] $b0 [expr {$x + 0.295}] $y1
    via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
}
# guard ring on vss, dummies tied to it
set guard_y [expr {$bar_l / 2 + 2.25}]
lassign $slot_y(input_low,sd,vss) b0 b1
foreach x [list [expr {$bank_x - $guard_x}] [expr {$bank_x + $guard_x}]] {
    mcon [expr {$x - 0.085}] [expr {$bank_y - $guard_y + 0.5}] [expr {$x + 0.085}] [expr {$bank_y + $guard_y - 0.5}]
    rect metal1 [expr {$x - 0.15}] $b0 [expr {$x + 0.15}] [expr {$bank_y - $guard_y + 0.5}]
    via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
}
foreach side {1 -1} {
    foreach {x0 x1} [list [expr {$bank_x - $guard_x - 0.115}] [expr {[bar_x 0] + 0.295}] \
                          [expr {[bar_x 13] - 0.295}] [expr {$bank_x + $guard_x + 0.115}]] {
        lassign [head 0 $side] y0 y1
        rect metal1 $x0 $y0 $x1 $y1
    }
}

draw_risers [array names column]

# ports, in the schematic's order; the inputs at the top, away from the clock and the latch
foreach net {avdd dvdd vss inp inn clk en bias out} {
    set xc $column($net)
    if {$net in {inp inn}} {
        pin $net metal3 [expr {$xc - 0.6}] [expr {$column_top($net) - 1.0}] [expr {$xc + 0.6}] $column_top($net)
    } else {
        pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
    }
}

# the preamp's outputs keep their names in the extracted netlist, for the model's probes
foreach net {pa pb} {
    lassign $slot_y(input_low,sd,$net) b0 b1
    set xc [lindex $column($net) 0]
    area [expr {$xc - 0.3}] $b0 [expr {$xc + 0.3}] $b1
    label $net c metal2
}

save comparator
foreach cell [list $dummy_unit $input_unit $tail_unit $switch_p8 $latch_p8 $switch_p4 $switch_p2 \
                   $switch_p1 $inv_p084 $keep_p $switch_n1 $inv_n05 $keep_n $bank] {
    load $cell
    save $cell
}
load comparator
gds write comparator

} message]} {
    puts stderr "comparator.tcl: $message"
    exit 1
}
quit -noprompt
