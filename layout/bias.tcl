# bias layout: PMOS mirror row on top, cascodes and start-up below, NMOS mirror row and RB at the bottom

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load bias -silent

set mirror_p   [pmos 8 16 1]       ;# MPA, MPB, MFC, MOUT, MCM, MCNP and dummies
set cascode_p  [pmos 40 2 1]       ;# MFCC, MOUTC
set cascode_pc [pmos 20 2 1]       ;# MCMC
set diode_p    [pmos 2 16 1 0]     ;# MCPB
set chain_p    [pmos 1 20 6 0]     ;# MS[5:0], one diffusion
set mirror_n   [nmos 40 8 1]       ;# MN1, MN2, MCPN, MGM, MCMP and dummies
set cascode_n  [nmos 40 2 1]       ;# MGMC, MCMPC
set kick_n     [nmos 20 1 1]       ;# MK0
set diode_n    [nmos 2 16 1 0]     ;# MCNB
set start_n    [nmos 2 1 1 0]      ;# MK1
set rb_l 115.66
set bank [poly_bank $rb_l 3]
select top cell
edit

# Small devices have no room for bands over their diffusion, so each strip drops on metal1 to a
# band below; their gate contacts are on top only.
proc drop {net x y} {
    global row_band
    drop_to $net $row_band($net) $x $y
}

set y_a 0.0
set y_c -14.0
set y_b -45.0
set y_d -92.4
set y_e -123.0
set y_f -154.0

# PMOS mirror row: every unit of the core and the outputs interleaved about the centre, a dummy at
# each end. The two odd units (one of MFC, MCNP) share the middle.
new_row $y_a {avdd 3.3 nb 2.2 pb 1.1 fcm 0.0 outm -1.1 cmm -2.2 vcn -3.3} {pb 4.9}
set half {MOUT MFC MOUT MCM MFC MOUT MPA MPB}
set order [concat dummy $half MFC MCNP [lreverse $half] dummy]
array set drain {MPA nb MPB pb MFC fcm MOUT outm MCM cmm MCNP vcn}
set pitch_a 17.6
set k 0
foreach role $order {
    set x [expr {($k - 9.5) * $pitch_a}]
    if {$role eq "dummy"} {
        mos_unit $mirror_p p $x $y_a 8 16 1 {avdd avdd} {tie 0}
    } elseif {$k < 10} {
        mos_unit $mirror_p p $x $y_a 8 16 1 [list avdd $drain($role)] {up pb}
    } else {
        mos_unit $mirror_p p $x $y_a 8 16 1 [list $drain($role) avdd] {up pb}
    }
    incr k
}
set ring_a [expr {9.5 * $pitch_a + 8.47 + 1.03}]
nwell_ring [expr {-$ring_a}] [expr {$y_a - 5.4}] $ring_a [expr {$y_a + 5.9}]
strap avdd $row_band(avdd) [expr {-$ring_a}]
strap avdd $row_band(avdd) $ring_a

# vcp diode and the start-up pull-up chain, gates on vss
new_row $y_c {avdd -1.8 vcp -2.8 su -3.8} {vcp 1.9 vss 2.9}
set x_diode -45.0
mos_unit $diode_p p $x_diode $y_c 2 16 1 {- -} {up vcp}
drop avdd [expr {$x_diode - 8.145}] $y_c
drop vcp [expr {$x_diode + 8.145}] $y_c
set x_chain 30.0
mos_unit $chain_p p $x_chain $y_c 1 20 6 {- - - - - - -} {up vss}
drop avdd [expr {$x_chain - 3 * 20.29}] $y_c
drop su [expr {$x_chain + 3 * 20.29}] $y_c
nwell_ring -55.0 [expr {$y_c - 5.0}] 95.0 [expr {$y_c + 4.0}]
strap avdd $row_band(avdd) -55.0
strap avdd $row_band(avdd) 95.0

# PMOS cascodes on vcp
new_row $y_b {fcm 7.5 i_fc 5.5 outm 3.5 i_out 1.5 cmm -1.5 i_cm -3.5 avdd -5.5} {vcp 20.9}
mos_unit $cascode_p p -8.0 $y_b 40 2 1 {fcm i_fc} {up vcp}
mos_unit $cascode_p p -4.0 $y_b 40 2 1 {outm i_out} {up vcp}
mos_unit $cascode_pc p 0.0 $y_b 20 2 1 {cmm i_cm} {up vcp}
nwell_ring -11.0 [expr {$y_b - 21.4}] 3.0 [expr {$y_b + 21.9}]
strap avdd $row_band(avdd) -11.0
strap avdd $row_band(avdd) 3.0

# NMOS cascodes on vcn, and MK0, which pulls su down once nb is up
new_row $y_d {gmm 7.5 i_gm 5.5 cmpm 3.5 i_cmp 1.5 su -1.5 vss -3.5} {vcn 20.9 nb -21.0}
mos_unit $cascode_n n -8.0 $y_d 40 2 1 {gmm i_gm} {up vcn}
mos_unit $cascode_n n -4.0 $y_d 40 2 1 {cmpm i_cmp} {up vcn}
mos_unit $kick_n n 0.0 $y_d 20 1 1 {su vss} {down nb}
ptap_ring -11.0 [expr {$y_d - 22.3}] 3.0 [expr {$y_d + 22.0}]
strap vss $row_band(vss) -11.0
strap vss $row_band(vss) 3.0

# vcn diode and MK1, which drives pb into nb until MK0 turns it off
new_row $y_e {vss -1.8 vcn -2.8 pb -3.8 nb -4.8} {vcn 1.9 su 2.9}
set x_diode -40.0
mos_unit $diode_n n $x_diode $y_e 2 16 1 {- -} {up vcn}
drop vss [expr {$x_diode - 8.145}] $y_e
drop vcn [expr {$x_diode + 8.145}] $y_e
mos_unit $start_n n 0.0 $y_e 2 1 1 {- -} {up su}
drop pb -0.645 $y_e
drop nb 0.645 $y_e
ptap_ring -50.0 [expr {$y_e - 6.1}] 4.0 [expr {$y_e + 4.0}]
strap vss $row_band(vss) -50.0
strap vss $row_band(vss) 4.0

# NMOS mirror row: MN1 and MN2 with the output units about the centre, a dummy at each end
new_row $y_f {nr 14.0 vss 11.0 nb 8.0 pb 5.0 vcp 2.0 gmm -1.0 cmpm -4.0} {nb 20.9}
set order {dummy MGM MN2 MCMP MN2 MN1 MCPN MN2 MCMP MN2 MGM dummy}
array set drain {MN1 nb MN2 pb MCPN vcp MGM gmm MCMP cmpm}
set pitch_f 10.6
set k -1
foreach role $order {
    incr k
    set x [expr {($k - 5.5) * $pitch_f}]
    if {$role eq "dummy"} {
        mos_unit $mirror_n n $x $y_f 40 8 1 {vss vss} {tie 0}
        continue
    }
    set source [expr {$role eq "MN2" ? "nr" : "vss"}]
    if {$k < 6} {
        mos_unit $mirror_n n $x $y_f 40 8 1 [list $source $drain($role)] {up nb}
    } else {
        mos_unit $mirror_n n $x $y_f 40 8 1 [list $drain($role) $source] {up nb}
    }
}
set ring_f [expr {5.5 * $pitch_f + 4.29 + 1.0}]
ptap_ring [expr {-$ring_f}] [expr {$y_f - 21.2}] $ring_f [expr {$y_f + 22.0}]

# The middle of a 40 um finger is 21 um from the ring, past the 15 um latch-up limit, so a tap
# strip joins the ring's top and bottom between every two units.
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {($k - 5) * $pitch_f}]
    rect mvpsd [expr {$x - 0.3}] [expr {$y_f - 21.35}] [expr {$x + 0.3}] [expr {$y_f + 22.15}]
    contact mvsubconn 0.17 [expr {$x - 0.085}] [expr {$y_f - 20.5}] [expr {$x + 0.085}] [expr {$y_f + 21.3}]
}
strap vss $row_band(vss) [expr {-$ring_f}]
strap vss $row_band(vss) $ring_f

# RB beside the row: dummy, RB, dummy. Its top head meets the nr band, its bottom head and the
# dummies go to the guard ring, which is on vss.
set bar_pitch 1.17
set head [list [expr {$rb_l / 2 - 0.055}] [expr {$rb_l / 2 + 2.05}]]
set guard_x [expr {3 * $bar_pitch / 2 + 0.325}]
set guard_y [expr {$rb_l / 2 + 2.25}]
set x_rb [expr {$ring_f + 3.0 + $guard_x}]
set y_rb [expr {$y_f + 14.0 - [lindex $head 0] - 1.05}]
place $bank $x_rb $y_rb
lassign $head h0 h1
foreach x [list [expr {$x_rb - $guard_x}] [expr {$x_rb + $guard_x}]] {
    mcon [expr {$x - 0.085}] [expr {$y_rb - $guard_y + 0.3}] [expr {$x + 0.085}] [expr {$y_rb + $guard_y - 0.3}]
}
foreach {y0 y1} [list [expr {$y_rb + $h0}] [expr {$y_rb + $h1}] [expr {$y_rb - $h1}] [expr {$y_rb - $h0}]] {
    rect metal1 [expr {$x_rb - $guard_x - 0.115}] $y0 [expr {$x_rb - $bar_pitch + 0.295}] $y1
    rect metal1 [expr {$x_rb + $bar_pitch - 0.295}] $y0 [expr {$x_rb + $guard_x + 0.115}] $y1
}
rect metal1 [expr {$x_rb - 0.295}] [expr {$y_rb - $h1}] [expr {$x_rb + $guard_x + 0.115}] [expr {$y_rb - $h0}]
land nr $row_band(nr) $x_rb
strap vss $row_band(vss) [expr {$x_rb + $guard_x}]

# channel of metal3 risers, one a net, ports at their feet
set channel_nets {avdd vss pb nb vcp vcn fcm outm cmm gmm cmpm su i_fc i_out i_cm i_gm i_cmp}
set channel_x [expr {$ring_a + 8.0}]
set i 0
foreach net $channel_nets {
    set column($net) [expr {$channel_x + 2.2 * $i}]
    incr i
}
draw_bands $channel_nets

# ports, in the schematic's order, and the name of the node the start-up bench probes
foreach net {avdd vss i_gm i_fc i_out i_cm i_cmp} {
    set xc $column($net)
    pin $net metal3 [expr {$xc - 0.6}] $column_bottom($net) [expr {$xc + 0.6}] [expr {$column_bottom($net) + 1.0}]
}
lassign $row_band(nr) y0 y1
area [expr {$x_rb - 0.4}] $y0 [expr {$x_rb + 0.4}] $y1
label nr c metal2

save bias
foreach cell [list $mirror_p $cascode_p $cascode_pc $diode_p $chain_p $mirror_n $cascode_n $kick_n $diode_n $start_n $bank] {
    load $cell
    save $cell
}
load bias
gds write bias

} message]} {
    puts stderr "bias.tcl: $message"
    exit 1
}
quit -noprompt
