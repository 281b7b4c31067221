# cmfb layout: resistor bank and sense caps on top, transistor rows below, risers on the right

if {[catch {

source [file join [file dirname [info script]] common.tcl]

mim_cap cmfb_cap 32 32

load cmfb -silent

set pair_unit   [nmos 10 2 1] ;# M1, M2, two units a side
set sink_unit   [nmos 5 2 3]  ;# M4, 15/2 as three fingers
set sense_unit  [nmos 5 2 1]  ;# M3
set tail_unit   [nmos 4 8 1]  ;# MT, MT2, MB
set load_unit   [pmos 8 8 1]  ;# MLC, MLR, one finger like the folded stage's MCTP
set mirror_unit [pmos 4 4 1]  ;# MLS, MLO
# every 200 k resistor is four bars of a quarter length in series
set bank [poly_bank 105.875 44]
select top cell
edit

# resistor bank, centred on the origin
# Left to right there are two dummy bars, ten resistors of four bars each and two dummy bars. A
# resistor ends on the lower heads of its outer bars. The order is mirrored about the centre line,
# and the divider's upper half (RV0, RV1) and lower half (RV2, RV3) both have their centroid on it.
set bar_pitch 1.17
set head {52.885 54.99}
set guard_x 26.065
set resistors {
    RLC  avdd lc
    RSP0 outp sp
    RSP1 sp   scm
    RV0  vref v1
    RV2  vcm  v2
    RV3  v2   vss
    RV1  v1   vcm
    RSN1 scm  sn
    RSN0 sn   outn
    RLR  lr   avdd
}

proc bar_x {i} {
    global bar_pitch
    return [expr {($i - 21.5) * $bar_pitch}]
}

proc heads {i j side} {
    global head
    lassign $head h0 h1
    if {$side < 0} {
        lassign [list [expr {-$h1}] [expr {-$h0}]] h0 h1
    }
    rect metal1 [expr {[bar_x $i] - 0.295}] $h0 [expr {[bar_x $j] + 0.295}] $h1
}

place $bank 0 0

set bank_nets {scm outp outn vref v1 vcm lc lr avdd vss}
foreach net $bank_nets i {0 1 2 3 4 5 6 7 8 9} {
    set bank_band($net) [band -57.0 [expr {-1.0 * $i}]]
}

set ends {}
foreach {name left right} $resistors r {0 1 2 3 4 5 6 7 8 9} {
    set b [expr {2 + 4 * $r}]
    heads $b [expr {$b + 1}] 1
    heads [expr {$b + 2}] [expr {$b + 3}] 1
    heads [expr {$b + 1}] [expr {$b + 2}] -1
    lappend ends $b $left [expr {$b + 3}] $right
}

# sp, v2 and sn join neighbouring heads, the other ends drop to the bands
foreach {i net} $ends {
    if {$net in {sp v2 sn}} {
        continue
    }
    set x [bar_x $i]
    rect metal1 [expr {$x - 0.295}] [lindex $bank_band($net) 0] [expr {$x + 0.295}] -53.0
    land $net $bank_band($net) $x
}
foreach {i j} {9 10 21 22 33 34} {
    heads $i $j -1
}

# guard ring strapped to vss on its long sides, dummies tied to it
foreach x [list [expr {-$guard_x}] $guard_x] {
    mcon [expr {$x - 0.085}] -55.0 [expr {$x + 0.085}] 55.0
    rect metal1 [expr {$x - 0.15}] [lindex $bank_band(vss) 0] [expr {$x + 0.15}] -54.0
    land vss $bank_band(vss) $x
}
foreach side {1 -1} {
    lassign $head h0 h1
    foreach {x0 x1} [list [expr {-$guard_x - 0.115}] [expr {[bar_x 1] + 0.295}] \
                          [expr {[bar_x 42] - 0.295}] [expr {$guard_x + 0.115}]] {
        rect metal1 $x0 [expr {$side * $h0}] $x1 [expr {$side * $h1}]
    }
}

# sense caps, top plates to the outputs and bottom plates to scm
set cap_x 46.5
set cap_y -36.0
box values 0 0 0 0
getcell cmfb_cap child 0 0 parent [um $cap_x] [um $cap_y]
box values 0 0 0 0
getcell cmfb_cap h child 0 0 parent [um [expr {-$cap_x}]] [um $cap_y]

foreach sign {-1 1} net {outp outn} {
    lassign $bank_band($net) y0 y1
    set x [expr {$sign * 35.0}]
    rect metal4 [expr {$x - 0.8}] [expr {$cap_y - 19.3}] [expr {$x + 0.8}] [expr {$cap_y - 15.5}]
    via3 [expr {$x - 0.6}] [expr {$cap_y - 19.2}] [expr {$x + 0.6}] [expr {$cap_y - 18.4}]
    rect metal3 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] [expr {$cap_y - 18.4}]
    via2 [expr {$x - 0.4}] [expr {$y0 + 0.05}] [expr {$x + 0.4}] [expr {$y1 - 0.05}]
    touch $net $bank_band($net) $x

    lassign $bank_band(scm) y0 y1
    set x [expr {$sign * 40.0}]
    rect metal3 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] [expr {$cap_y - 16.0}]
    via2 [expr {$x - 0.4}] [expr {$y0 + 0.05}] [expr {$x + 0.4}] [expr {$y1 - 0.05}]
    touch scm $bank_band(scm) $x
}

# PMOS row, loads between dummies and the level-shift mirror
set y_p -73.9
new_row $y_p {cmc 3.5 lc 2.5 ls 1.0 avdd 0.0 cmo -1.0 lr -2.5 dref -3.5} {ls 4.9}

foreach {x strips gate} {
    -32.0 {avdd avdd} {tie 0}
    -22.4 {cmc lc}    {tie 0}
    -12.8 {lr dref}   {tie 1}
     -3.2 {avdd avdd} {tie 0}
} {
    mos_unit $load_unit p $x $y_p 8 8 1 $strips $gate
}
foreach {x strips gate} {
     4.6 {avdd avdd} {tie 0}
    10.2 {avdd cmo}  {up ls}
    15.8 {avdd ls}   {tie 1}
    21.4 {avdd cmo}  {up ls}
    27.0 {avdd cmo}  {up ls}
    32.6 {avdd avdd} {tie 0}
} {
    mos_unit $mirror_unit p $x $y_p 4 4 1 $strips $gate
}
nwell_ring -37.5 [expr {$y_p - 5.4}] 36.1 [expr {$y_p + 5.9}]
strap avdd $row_band(avdd) -37.5
strap avdd $row_band(avdd) 36.1

# error pair M1 M2 M2 M1 between dummies on the centre line, overload pair beside it
set y_n1 [expr {$y_p - 15.2}]
new_row $y_n1 {vss -4.0 s -3.0 s2 -1.0 avdd 0.0 ls 1.0 cmc 3.0 dref 4.0} {scm 6.3 vcm -6.3}

foreach {x strips gate} {
    -10.0 {vss vss}  {tie 0}
     -6.0 {cmc s}    {up scm}
     -2.0 {s dref}   {down vcm}
      2.0 {dref s}   {down vcm}
      6.0 {s cmc}    {up scm}
     10.0 {vss vss}  {tie 0}
} {
    mos_unit $pair_unit n $x $y_n1 10 2 1 $strips $gate
}
mos_unit $sink_unit n 16.0 $y_n1 5 2 3 {s2 avdd s2 avdd} {down vcm}
mos_unit $sense_unit n 21.5 $y_n1 5 2 1 {s2 ls} {up scm}
ptap_ring -12.5 [expr {$y_n1 - 7.4}] 24.0 [expr {$y_n1 + 7.4}]
strap vss $row_band(vss) -12.5
strap vss $row_band(vss) 24.0

# tails with the bias diode in the middle, ring shared with the pair's
set y_n2 [expr {$y_n1 - 11.6}]
new_row $y_n2 {vss -1.5 s -0.5 s2 0.5 bias 1.5} {bias 3.1}

foreach strips {
    {vss vss} {s2 vss} {s2 vss} {s vss} {bias vss} {vss s} {vss s2} {vss s2} {vss vss}
} k {0 1 2 3 4 5 6 7 8} {
    set gate [expr {"s2" in $strips || "s" in $strips || "bias" in $strips ? {up bias} : {tie 0}}]
    mos_unit $tail_unit n [expr {($k - 4) * 9.6}] $y_n2 4 8 1 $strips $gate
}
ptap_ring -43.7 [expr {$y_n2 - 3.2}] 43.7 [expr {$y_n2 + 4.2}]
strap vss $row_band(vss) -43.7
strap vss $row_band(vss) 43.7

# ports on the right edge without a riser
set edge_x 73.0
touch vref $bank_band(vref) $edge_x
touch cmo [band $y_p -1.0] $edge_x

# channel of metal3 risers, one a net
set channel_nets {vss avdd scm vcm lc lr cmc dref ls s s2 bias}
foreach net $channel_nets i {0 1 2 3 4 5 6 7 8 9 10 11} {
    set column($net) [expr {47.0 + 2.2 * $i}]
}

draw_bands $channel_nets

# ports, in the schematic's order
foreach net {avdd vss} {
    set xc $column($net)
    pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
}
foreach sign {-1 1} net {outp outn} {
    lassign $bank_band($net) y0 y1
    set x [expr {$sign * 35.0}]
    pin $net metal2 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
}
lassign $bank_band(vref) y0 y1
pin vref metal2 [expr {$edge_x - 0.4}] $y0 [expr {$edge_x + 0.4}] $y1
foreach net {cmc bias} {
    set xc $column($net)
    pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
}
lassign [band $y_p -1.0] y0 y1
pin cmo metal2 [expr {$edge_x - 0.4}] $y0 [expr {$edge_x + 0.4}] $y1

save cmfb
foreach cell [list $pair_unit $sink_unit $sense_unit $tail_unit $load_unit $mirror_unit $bank cmfb_cap] {
    load $cell
    save $cell
}
load cmfb
gds write cmfb

} message]} {
    puts stderr "cmfb.tcl: $message"
    exit 1
}
quit -noprompt
