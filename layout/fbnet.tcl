# fbnet layout: R1, R2p and R2n interleaved in one row of bars about a shared centroid

if {[catch {

source [file join [file dirname [info script]] common.tcl]

load fbnet -silent

# the DAC's unit, about 200 k: one width and length keeps R2/R and R2/R1 on one sheet resistance
set unit_l 423.5
set bars 59
set row [poly_bank $unit_l $bars]
select top cell
edit

# row geometry as the generator draws it, about the row's origin
set bar_pitch 1.17
set head [list [expr {$unit_l / 2 - 0.055}] [expr {$unit_l / 2 + 2.05}]]
set guard_x [expr {$bars * $bar_pitch / 2 + 0.325}]
set guard_y [expr {$unit_l / 2 + 2.25}]

proc bar_x {i} {
    global bars bar_pitch
    return [expr {($i - ($bars - 1) / 2.0) * $bar_pitch}]
}

# placement: R1 everywhere but the ends and the R2 slots
# R2p sits at 1 and 23 bars either side of the centre and R2n at 13 and 19. Both sums of squares
# are 530, close to the row's own mean square, so a bowl-shaped gradient moves R2p, R2n and R1
# alike as well as a linear one.
set centre [expr {($bars - 1) / 2}]
set roles [lrepeat $bars R1]
lset roles 0 dummy
lset roles end dummy
foreach {role offset} {R2PB 1 R2NB 13 R2NA 19 R2PA 23} {
    lset roles [expr {$centre - $offset}] $role
    lset roles [expr {$centre + $offset}] $role
}

# centroid check
foreach group {R1 R2P R2N} {
    set count($group) 0
    set sum($group) 0.0
}
for {set i 0} {$i < $bars} {incr i} {
    set role [lindex $roles $i]
    if {$role eq "dummy"} {
        continue
    }
    set group [string range $role 0 2]
    incr count($group)
    set sum($group) [expr {$sum($group) + [bar_x $i]}]
}
foreach group {R1 R2P R2N} expected {49 4 4} {
    if {$count($group) != $expected} {
        error "$group has $count($group) units, not $expected"
    }
    set centroid($group) [expr {$sum($group) / $count($group)}]
}
foreach group {R2P R2N} {
    if {abs($centroid($group) - $centroid(R1)) > 1e-6} {
        error "centroid of $group at $centroid($group) um, R1's at $centroid(R1) um"
    }
}
puts "centroids: R1 $centroid(R1), R2P $centroid(R2P), R2N $centroid(R2N) um"

# bar ends: net above and below each role
array set top_net {R1 fbp R2PA outp R2PB fbp R2NA r2n_mid R2NB r2n_mid}
array set bottom_net {R1 fbn R2PA r2p_mid R2PB r2p_mid R2NA outn R2NB fbn}

# metal2 bands above and below the row, taps nearest the bars to keep them short
set band_y0 [expr {$guard_y + 1.75}]
foreach name {fbp outp r2n_mid} k {0 1 2} {
    set y0 [expr {$band_y0 + 2.0 * $k}]
    set band($name) [list $y0 [expr {$y0 + 1.0}]]
}
foreach name {fbn outn r2p_mid} k {0 1 2} {
    set y1 [expr {-$band_y0 - 2.0 * $k}]
    set band($name) [list [expr {$y1 - 1.0}] $y1]
}

place $row 0 0

# guard ring strapped on its long sides, which are vss
foreach dx [list [expr {-$guard_x}] $guard_x] {
    mcon [expr {$dx - 0.085}] [expr {-$guard_y + 0.25}] [expr {$dx + 0.085}] [expr {$guard_y - 0.25}]
}

lassign $head h0 h1
for {set i 0} {$i < $bars} {incr i} {
    set role [lindex $roles $i]
    set x [bar_x $i]
    if {$role eq "dummy"} {
        set edge [expr {$i == 0 ? -$guard_x : $guard_x}]
        foreach sign {1 -1} {
            rect metal1 [expr {min($x, $edge)}] [expr {$sign * ($h0 + 0.25)}] \
                        [expr {max($x, $edge)}] [expr {$sign * ($h1 - 0.25)}]
        }
        continue
    }
    lassign $band($top_net($role)) b0 b1
    rect metal1 [expr {$x - 0.3}] $h0 [expr {$x + 0.3}] $b1
    via1 [expr {$x - 0.13}] [expr {$b0 + 0.2}] [expr {$x + 0.13}] [expr {$b1 - 0.2}]
    lassign $band($bottom_net($role)) b0 b1
    rect metal1 [expr {$x - 0.3}] $b0 [expr {$x + 0.3}] [expr {-$h0}]
    via1 [expr {$x - 0.13}] [expr {$b0 + 0.2}] [expr {$x + 0.13}] [expr {$b1 - 0.2}]
}

foreach name [array names band] {
    lassign $band($name) y0 y1
    rect metal2 [expr {-$guard_x}] $y0 $guard_x $y1
}

# ports, in the schematic's order, at the row's left end
foreach name {outp outn fbp fbn} {
    lassign $band($name) y0 y1
    pin $name metal2 [expr {-$guard_x}] $y0 [expr {-$guard_x + 1.0}] $y1
}
pin vss metal1 [expr {-$guard_x - 0.085}] -10.0 [expr {-$guard_x + 0.085}] 10.0

save fbnet
load $row
save $row
load fbnet
gds write fbnet

} message]} {
    puts stderr "fbnet.tcl: $message"
    exit 1
}
quit -noprompt
