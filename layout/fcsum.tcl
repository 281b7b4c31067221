# fcsum layout: sink row at the bottom, resistor banks across the middle, top sources at the top

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load fcsum -silent

# unit sizes
set sink_w 25.0     ;# MSP, MSN, MR, MND: 2500 um2 a side for flicker noise, 10 units each
set sink_l 10.0
set mnt_w 16.5      ;# MNT, 33/10 as two fingers to stay within the row's height
set ncasc_w 10.0    ;# MCP, MCN
set ncasc_l 2.0
set top_w 8.0       ;# MTP and MTN are two fingers a unit, MCTP and MCTN one, MPT four
set top_l 8.0
set pcasc_w 8.0     ;# MPCP, MPCN: 32/2 as four fingers of the top row's height
set pcasc_l 2.0
set pcasc_nf 4
set mpd_w 10.0      ;# MPD
set mpd_l 2.0

# resistors: length and bars in series
set rtop_l 423.5    ;# RTP, RTN, RCTP, RCTN, RC, RR, RPD2: 200 k
set rtop_bars 7
set rdeg_l 322.9    ;# RDP, RDN: 19 k a side with eight in parallel
set rdeg_bars 5
set rpd_l 635.3     ;# RPD: 300 k
set rpd_bars 10
set rpt_l 211.2     ;# RPT: 100 k
set rpt_bars 4
set rnt_l 320.58    ;# RNT
set rnt_bars 6

proc bar_length {l bars} {
    set bar [expr {$l / $bars}]
    if {abs($bar * 200.0 - round($bar * 200.0)) > 1e-6} {
        error "bar of $l / $bars um is off the 5 nm grid"
    }
    return $bar
}

set sink_unit  [nmos $sink_w $sink_l 1 0]
set mnt_unit   [nmos $mnt_w $sink_l 2 0]
set ncasc_unit [nmos $ncasc_w $ncasc_l 1 0]
set top_unit   [pmos $top_w $top_l 1 0]
set pcasc_unit [pmos $pcasc_w $pcasc_l $pcasc_nf 0]
set mpd_unit   [pmos $mpd_w $mpd_l 1 0]

set top_bar [bar_length $rtop_l $rtop_bars]
set deg_bar [bar_length $rdeg_l $rdeg_bars]
set rpd_bar [bar_length $rpd_l $rpd_bars]
set rpt_bar [bar_length $rpt_l $rpt_bars]
set rnt_bar [bar_length $rnt_l $rnt_bars]
set top_dummies 2
set deg_dummies 2
set bias_dummies 1
set top_bank [poly_bank $top_bar [expr {15 * $rtop_bars + 2 * $top_dummies}]]
set deg_bank [poly_bank $deg_bar [expr {8 * $rdeg_bars + 2 * $deg_dummies}]]
set rpd_bank [poly_bank $rpd_bar [expr {$rpd_bars + 2 * $bias_dummies}]]
set rpt_bank [poly_bank $rpt_bar [expr {$rpt_bars + 2 * $bias_dummies}]]
set rnt_bank [poly_bank $rnt_bar [expr {$rnt_bars + 2 * $bias_dummies}]]
select top cell
edit

# metal2 bands by name, noted as vias land on them and drawn at the end
proc named_band {name net y} {
    global band_y band_net
    set band_y($name) [list [format %.3f [expr {$y - 0.25}]] [format %.3f [expr {$y + 0.25}]]]
    set band_net($name) $net
}

proc note_span {name x} {
    global band_y band_net
    touch $band_net($name) $band_y($name) $x
}

proc land_at {name x} {
    global band_y
    lassign $band_y($name) y0 y1
    via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    note_span $name $x
}

# a metal3 lead from a point with metal1 under it to a band
proc lead {name x y} {
    global band_y
    lassign $band_y($name) y0 y1
    via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {min($y, $y0) - 0.2}] [expr {$x + 0.3}] [expr {max($y, $y1) + 0.2}]
    via2 [expr {$x - 0.2}] [expr {$y0 + 0.05}] [expr {$x + 0.2}] [expr {$y1 - 0.05}]
    note_span $name $x
}

# tap ring strapped to a band where the band crosses it
proc strap_at {name x} {
    global band_y
    lassign $band_y($name) y0 y1
    mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    land_at $name $x
}

# Each strip of a transistor lands on the band that crosses it, or with "drop" runs down in metal1
# to a band below the device (and may land on a crossing band too). The gate is tied to a strip (dummies), taken up to a gate band on
# every finger, or both (diodes).
proc unit {cell kind x y w l nf strips gate} {
    place $cell $x $y
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set spec [lindex $strips $k]
        if {$spec eq "-"} {
            continue
        }
        if {[lindex $spec 0] eq "drop"} {
            global band_y
            set name [lindex $spec 1]
            rect metal1 [expr {$sx - 0.115}] [lindex $band_y($name) 0] [expr {$sx + 0.115}] [expr {$bottom + 0.5}]
            land_at $name $sx
            if {[llength $spec] > 2} {
                land_at [lindex $spec 2] $sx
            }
        } else {
            land_at $spec $sx
        }
    }
    if {$kind eq "n"} {
        lassign {0.16 0.39} pad_in pad_out
    } else {
        lassign {0.205 0.435} pad_in pad_out
    }
    lassign $gate how target band_name
    if {$how in {tie diode}} {
        set sx [expr {$x + ($target - $nf / 2.0) * $pitch}]
        if {$target == 0} {
            rect metal1 [expr {$sx - 0.115}] $bottom [expr {$sx + 0.3}] [expr {$top + $pad_out}]
        } else {
            rect metal1 [expr {$sx - 0.3}] $bottom [expr {$sx + 0.115}] [expr {$top + $pad_out}]
        }
        if {$how eq "tie"} {
            return
        }
        set target $band_name
    }
    global band_y
    lassign $band_y($target) b0 b1
    for {set j 0} {$j < $nf} {incr j} {
        set xc [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        rect metal1 [expr {$xc - 0.2}] [expr {$top + $pad_in}] [expr {$xc + 0.2}] $b1
        land_at $target $xc
    }
}

# Resistor bank of vertical bars centred on x, its guard ring's lower side at y. Each resistor is
# {first side last}: the nets at the ends of its first and last bar, the first at side 1 (top) or
# -1 (bottom); the last bar's end is on the same side for an even count and on the other for an
# odd one. An end on vss goes to the guard ring, any other end to its net's band by a metal3 lead.
set bar_pitch 1.17
proc bank {cell l per dummies x y resistors} {
    global bar_pitch home
    set total [expr {[llength $resistors] * $per + 2 * $dummies}]
    set yc [expr {$y + $l / 2.0 + 2.6475}]
    place $cell $x $yc
    set guard_x [expr {$total * $bar_pitch / 2.0 + 0.325}]
    set h0 [expr {$l / 2.0 - 0.0525}]
    set h1 [expr {$l / 2.0 + 2.0525}]
    set ring_dy [expr {$l / 2.0 + 2.6475}]

    # guard ring strapped on its long sides, dummies tied to it at both ends
    foreach side {-1 1} {
        set gx [expr {$x + $side * $guard_x}]
        mcon [expr {$gx - 0.085}] [expr {$yc - $h1}] [expr {$gx + 0.085}] [expr {$yc + $h1}]
        foreach vertical {-1 1} {
            set inner [expr {$x + $side * (($total / 2.0 - $dummies + 0.5) * $bar_pitch - 0.295)}]
            set y0 [expr {$yc + $vertical * $h0}]
            set y1 [expr {$yc + $vertical * $h1}]
            rect metal1 [expr {min($gx, $inner) - 0.115}] [expr {min($y0, $y1)}] \
                        [expr {max($gx, $inner) + 0.115}] [expr {max($y0, $y1)}]
        }
        land_at r_vss $gx
    }

    set i $dummies
    foreach resistor $resistors {
        lassign $resistor first side last
        # joints alternate from the side away from the first end
        set joint [expr {-$side}]
        for {set k 0} {$k < $per - 1} {incr k} {
            set xa [expr {$x + ($i + $k - ($total - 1) / 2.0) * $bar_pitch}]
            rect metal1 [expr {$xa - 0.295}] [expr {$yc + ($joint > 0 ? $h0 : -$h1)}] \
                        [expr {$xa + $bar_pitch + 0.295}] [expr {$yc + ($joint > 0 ? $h1 : -$h0)}]
            set joint [expr {-$joint}]
        }
        set last_side [expr {$per % 2 == 0 ? $side : -$side}]
        foreach net [list $first $last] s [list $side $last_side] bar [list $i [expr {$i + $per - 1}]] {
            set xb [expr {$x + ($bar - ($total - 1) / 2.0) * $bar_pitch}]
            set head_y [expr {$yc + $s * ($h0 + $h1) / 2.0}]
            if {$net eq "vss"} {
                set ring_y [expr {$yc + $s * $ring_dy}]
                rect metal1 [expr {$xb - 0.295}] [expr {min($head_y, $ring_y)}] \
                            [expr {$xb + 0.295}] [expr {max($head_y, $ring_y)}]
                mcon [expr {$xb - 0.085}] [expr {$ring_y - 0.085}] [expr {$xb + 0.085}] [expr {$ring_y + 0.085}]
            } else {
                lead $home($net) $xb $head_y
            }
        }
        incr i $per
    }
    return [list [expr {$x - $guard_x}] [expr {$x + $guard_x}] [expr {$y + 2 * $ring_dy}]]
}

# rows from the bottom: sink row, resistor banks, top sources

# sink row, about y = 0, under its gate bands
# The ring must stay within 15 um of the middle of the sinks (LU.2), since it is the row's only tap.
set y_n 0.0
set n_ring_dy [expr {$sink_w / 2.0 + 1.4}]
if {$n_ring_dy > 14.5} {
    error "sinks of $sink_w um are too wide for the tap ring alone"
}
foreach {name offset} {
    sump 1.2  sumn -1.2  xp 3.6  xn -3.6  ptop 6.0  mt -6.0
    dp 8.4  dn -8.4  pc 9.6  mpc -9.6  vss 10.8  mr -10.8
} {
    named_band n_$name $name [expr {$y_n + $offset}]
}
named_band n_m m [expr {$y_n + $n_ring_dy + 1.3}]
named_band n_bias bias [expr {$y_n + $n_ring_dy + 2.5}]

# Sinks in one row about MR, each half P N N P N P P N N P from the outside in, so that MSP and MSN
# share their centroid. Every unit has its source on the left, so that a difference between source
# and drain strips hits both sides alike.
set sink_half {p n n p n p p n n p}
set sink_pitch [expr {$sink_l + 2 * 0.29 + 0.42}]
set sink_row [concat dummy $sink_half mr [lreverse $sink_half] dummy]
set units [llength $sink_row]
set k 0
foreach role $sink_row {
    set x [expr {($k - ($units - 1) / 2.0) * $sink_pitch}]
    incr k
    switch $role {
        p     {unit $sink_unit n $x $y_n $sink_w $sink_l 1 {n_dp n_sump} {up n_m}}
        n     {unit $sink_unit n $x $y_n $sink_w $sink_l 1 {n_dn n_sumn} {up n_m}}
        mr    {unit $sink_unit n $x $y_n $sink_w $sink_l 1 {n_mr -} {diode 1 n_m}}
        dummy {unit $sink_unit n $x $y_n $sink_w $sink_l 1 {n_vss n_vss} {tie 0}}
    }
}
set row_edge [expr {($units - 1) / 2.0 * $sink_pitch + $sink_l / 2.0 + 0.29}]

# cascodes beside the row, then MND on the left and MNT on the right
set gap 0.5
set ncasc_half [expr {$ncasc_l / 2.0 + 0.29}]
set x_casc [expr {$row_edge + $gap + $ncasc_half}]
unit $ncasc_unit n [expr {-$x_casc}] $y_n $ncasc_w $ncasc_l 1 {n_sump n_xp} {up n_bias}
unit $ncasc_unit n $x_casc $y_n $ncasc_w $ncasc_l 1 {n_sumn n_xn} {up n_bias}
set sink_half_x [expr {$sink_l / 2.0 + 0.29}]
set x_mnd [expr {-($x_casc + $ncasc_half + $gap + $sink_half_x)}]
unit $sink_unit n $x_mnd $y_n $sink_w $sink_l 1 {n_mpc n_pc} {up n_m}
set mnt_half [expr {$sink_l + 1.5 * 0.29}]
set x_mnt [expr {$x_casc + $ncasc_half + $gap + $mnt_half}]
unit $mnt_unit n $x_mnt $y_n $mnt_w $sink_l 2 {n_mt n_ptop n_mt} {up n_m}

set n_ring_x0 [expr {$x_mnd - $sink_half_x - 1.2}]
set n_ring_x1 [expr {$x_mnt + $mnt_half + 1.2}]
ptap_ring $n_ring_x0 [expr {$y_n - $n_ring_dy}] $n_ring_x1 [expr {$y_n + $n_ring_dy}]
strap_at n_vss $n_ring_x0
strap_at n_vss $n_ring_x1

# resistor banks, guard rings on one lower line with a vss band over it
set y_r [expr {$y_n + $n_ring_dy + 4.0}]
named_band r_vss vss [expr {$y_r + 0.85}]

# top sources' bands between the banks and the top row, filled in below
set src_nets {avdd pts pcs tsp0 tsp1 tsp2 tsn0 tsn1 tsn2 tcp0 tcp1 tcp2 tcn0 tcn1 tcn2}
foreach net {avdd pts pcs} {
    set home($net) s_$net
}
foreach net {dp dn m bias mpc mr mt} {
    set home($net) n_$net
}
foreach k {0 1 2} {
    foreach group {tsp tsn tcp tcn} {
        set home($group$k) s_$group$k
    }
}
set top_of_banks [expr {$y_r + $deg_bar + 2 * 2.6475}]
set i 0
foreach net $src_nets {
    named_band s_$net $net [expr {$top_of_banks + 1.3 + $i}]
    incr i
}

# 200 k bank about the centre line. RTP and RTN sit at -7 1 6 and -6 -1 7 slots from the centre,
# RCTP and RCTN at -5 2 3 and -3 -2 5, so every group has its centroid on the centre line, each P
# group has the second moment of its N group, and every P slot mirrors an N slot. The bias
# resistors take the slots left over.
set top_slots {
    {tsp0 1 avdd}  {tsn0 1 avdd}  {tcp0 1 avdd}  {vss 1 mr}  {tcn0 1 avdd}  {tcn1 1 avdd}
    {tsn1 1 avdd}  {bias -1 m}
    {avdd -1 tsp1} {avdd -1 tcp1} {avdd -1 tcp2} {mpc -1 vss} {avdd -1 tcn2} {avdd -1 tsp2}
    {avdd -1 tsn2}
}
lassign [bank $top_bank $top_bar $rtop_bars $top_dummies 0.0 $y_r $top_slots] top_x0 top_x1

# degeneration: two banks mirrored about the centre line, each P N N P N P P N from the outside in
set deg_half {p n n p n p p n}
set deg_left {}
set deg_right {}
foreach role $deg_half {
    lappend deg_left [list d$role -1 vss]
}
foreach role [lreverse $deg_half] {
    lappend deg_right [list vss 1 d$role]
}
set deg_total [expr {8 * $rdeg_bars + 2 * $deg_dummies}]
set deg_half_x [expr {$deg_total * $bar_pitch / 2.0 + 0.41}]
set bank_gap 0.6
set x_deg [expr {$top_x1 + 0.085 + $bank_gap + $deg_half_x}]
bank $deg_bank $deg_bar $rdeg_bars $deg_dummies [expr {-$x_deg}] $y_r $deg_left
bank $deg_bank $deg_bar $rdeg_bars $deg_dummies $x_deg $y_r $deg_right
set deg_edge [expr {$x_deg + $deg_half_x}]

# bias resistors: RPD on the left, RPT and RNT on the right
proc half_width {bars} {
    global bar_pitch
    return [expr {$bars * $bar_pitch / 2.0 + 0.41}]
}
set w_rpd [half_width [expr {$rpd_bars + 2 * $bias_dummies}]]
bank $rpd_bank $rpd_bar $rpd_bars $bias_dummies [expr {-($deg_edge + $bank_gap + $w_rpd)}] $y_r \
    {{avdd 1 pcs}}
set w_rpt [half_width [expr {$rpt_bars + 2 * $bias_dummies}]]
set x_rpt [expr {$deg_edge + $bank_gap + $w_rpt}]
bank $rpt_bank $rpt_bar $rpt_bars $bias_dummies $x_rpt $y_r {{avdd 1 pts}}
set w_rnt [half_width [expr {$rnt_bars + 2 * $bias_dummies}]]
bank $rnt_bank $rnt_bar $rnt_bars $bias_dummies [expr {$x_rpt + $w_rpt + $bank_gap + $w_rnt}] $y_r \
    {{mt -1 vss}}

# top row: fingers of 8/8 in 25 slots. MTP at -11 -8 -7 7 8 11, MTN at -10 -9 -6 6 9 10, MPT at
# -5 -4 4 5, MCTP at -3 1 2 and MCTN at -2 -1 3: every group's centroid on the centre line, and
# MCTP's and MCTN's second moments equal. Sources on the left, as in the sink row.
set p_ring_dy [expr {$top_w / 2.0 + 1.2}]
set y_p [expr {$top_of_banks + 1.3 + [llength $src_nets] - 0.5 + 1.0 + $p_ring_dy}]
foreach {name net offset} {tp tp 2.5  tn tn 0.85  avdd avdd -0.85  xp xp -2.5  xn xn -2.5} {
    named_band p_$name $net [expr {$y_p + $offset}]
}
set gate_base [expr {$y_p + $mpd_w / 2.0 + 1.2 + 0.8}]
foreach name {ptop cmc pc} i {0 1 2} {
    named_band g_$name $name [expr {$gate_base + 1.2 * $i}]
}

set top_row {
    dummy a0 b0 b1 a1 a2 b2 m m ca0 cb0 cb1 dummy ca1 ca2 cb2 m m b2 a2 a1 b1 b0 a0 dummy
}
set top_pitch [expr {$top_l + 2 * 0.29 + 0.82}]
set slots [llength $top_row]
set k 0
foreach role $top_row {
    set x [expr {($k - ($slots - 1) / 2.0) * $top_pitch}]
    incr k
    set index [string index $role end]
    switch -glob $role {
        dummy {unit $top_unit p $x $y_p $top_w $top_l 1 {{drop s_avdd p_avdd} p_avdd} {tie 0}}
        m     {unit $top_unit p $x $y_p $top_w $top_l 1 {{drop s_pts} -} {diode 1 g_ptop}}
        a?    {unit $top_unit p $x $y_p $top_w $top_l 1 [list [list drop s_tsp$index] p_tp] {up g_ptop}}
        b?    {unit $top_unit p $x $y_p $top_w $top_l 1 [list [list drop s_tsn$index] p_tn] {up g_ptop}}
        ca?   {unit $top_unit p $x $y_p $top_w $top_l 1 [list [list drop s_tcp$index] p_tp] {up g_cmc}}
        cb?   {unit $top_unit p $x $y_p $top_w $top_l 1 [list [list drop s_tcn$index] p_tn] {up g_cmc}}
    }
}
set top_edge [expr {($slots - 1) / 2.0 * $top_pitch + $top_l / 2.0 + 0.29}]
set p_ring_x [expr {$top_edge + 1.2}]
nwell_ring [expr {-$p_ring_x}] [expr {$y_p - $p_ring_dy}] $p_ring_x [expr {$y_p + $p_ring_dy}]
strap_at p_avdd [expr {-$p_ring_x}]
strap_at p_avdd $p_ring_x

# PMOS cascodes in wells of their own on their sources, 2 um from the row's well
set pcasc_half [expr {($pcasc_nf * ($pcasc_l + 0.29) + 0.29) / 2.0}]
set well_gap [expr {2.0 + 2 * 0.415}]
set pcasc_ring_in [expr {$p_ring_x + $well_gap}]
set x_pcasc [expr {$pcasc_ring_in + 1.2 + $pcasc_half}]
set pcasc_ring_out [expr {$x_pcasc + $pcasc_half + 1.2}]
foreach sign {-1 1} side {p n} {
    set x [expr {$sign * $x_pcasc}]
    set strips [list p_t$side p_x$side p_t$side p_x$side p_t$side]
    unit $pcasc_unit p $x $y_p $pcasc_w $pcasc_l $pcasc_nf $strips {up g_pc}
    set ring_a [expr {$sign * $pcasc_ring_in}]
    set ring_b [expr {$sign * $pcasc_ring_out}]
    nwell_ring [expr {min($ring_a, $ring_b)}] [expr {$y_p - $p_ring_dy}] \
               [expr {max($ring_a, $ring_b)}] [expr {$y_p + $p_ring_dy}]
    strap_at p_t$side $ring_a
    strap_at p_t$side $ring_b
}

# MPD, a diode in a well on its source, left of MPCP
set mpd_ring_dy [expr {$mpd_w / 2.0 + 1.2}]
set mpd_half [expr {$mpd_l / 2.0 + 0.29}]
set mpd_ring_in [expr {-($pcasc_ring_out + $well_gap)}]
set x_mpd [expr {$mpd_ring_in - 1.2 - $mpd_half}]
set mpd_ring_out [expr {$x_mpd - $mpd_half - 1.2}]
unit $mpd_unit p $x_mpd $y_p $mpd_w $mpd_l 1 {{drop s_pcs} -} {diode 1 g_pc}
nwell_ring $mpd_ring_out [expr {$y_p - $mpd_ring_dy}] $mpd_ring_in [expr {$y_p + $mpd_ring_dy}]
set sx [expr {$x_mpd - $mpd_half + 0.145}]
mcon [expr {$sx - 0.085}] [expr {$y_p - $mpd_ring_dy - 0.085}] [expr {$sx + 0.085}] [expr {$y_p - $mpd_ring_dy + 0.085}]

# risers in metal3 beside the rows, one a net
set x_left [expr {min($n_ring_x0, $mpd_ring_out) - 1.8}]
set x_right [expr {max($n_ring_x1, $pcasc_ring_out) + 1.8}]
foreach net {xp pc vss} i {0 1 2} {
    set column($net) [expr {$x_left - 2.2 * $i}]
}
foreach net {xn ptop} i {0 1} {
    set column($net) [expr {$x_right + 2.2 * $i}]
}

# ports at the edges without a riser
set x_pin_left [expr {$column(vss) - 2.2}]
set x_pin_right [expr {$column(ptop) + 2.2}]
foreach name {n_sump n_sumn n_bias s_avdd} {
    note_span $name $x_pin_left
}
note_span g_cmc $x_pin_right

draw_bands [array names column]

# ports, in the schematic's order
proc edge_pin {net name x} {
    global band_y
    lassign $band_y($name) y0 y1
    pin $net metal2 [expr {$x - 0.45}] $y0 [expr {$x + 0.45}] $y1
}
edge_pin avdd s_avdd $x_pin_left
edge_pin vss n_vss $column(vss)
edge_pin sump n_sump $x_pin_left
edge_pin sumn n_sumn $x_pin_left
edge_pin xp n_xp $column(xp)
edge_pin xn n_xn $column(xn)
edge_pin cmc g_cmc $x_pin_right
edge_pin bias n_bias $x_pin_left

save fcsum
foreach cell [list $sink_unit $mnt_unit $ncasc_unit $top_unit $pcasc_unit $mpd_unit \
                   $top_bank $deg_bank $rpd_bank $rpt_bank $rnt_bank] {
    load $cell
    save $cell
}
load fcsum
gds write fcsum

} message]} {
    puts stderr "fcsum.tcl: $message"
    exit 1
}
quit -noprompt
