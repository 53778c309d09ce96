# LNA core layout

set pitch 0.48
set gap 0.5
set ring 1.0
set row_x 3.0

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Interval at distances near and far from an edge, on the side given by sign
proc band {edge sign near far} {
    lsort -real [list [expr {$edge + $sign * $near}] [expr {$edge + $sign * $far}]]
}

proc half {nf} { expr {($nf * $::pitch + 0.29) / 2.0} }
proc first_finger {nf xc} { expr {$xc - ($nf - 1) * $::pitch / 2.0} }
proc last_finger {nf xc} { expr {$xc + ($nf - 1) * $::pitch / 2.0} }

# Place a generated nfet group with its diffusion from y0 to y0 + 10
# cover gives the source and drain metal in percent of the strip, from the bottom (-) or the top (+).
# The right half of a row is flipped, so odd groups mirror the left half.
proc nfet {name nf xc y0 flipped cover} {
    set x [format %.3fum [expr {$xc - [half $nf]}]]
    set y [format %.3fum [expr {$y0 - 0.44}]]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 10 l 0.15 nf $nf guard 0 \
        viasrc [lindex $cover 0] viadrn [lindex $cover 1]
    if {$flipped} {
        select cell $name
        sideways
    }
}

# Contact every finger of a group at one end
# At l = 0.15 the generator contacts alternate fingers at one end only, so a poly bar with a
# contact over each finger is drawn at both ends.
proc gate_end {nf xc y0 sign} {
    set x1 [expr {[first_finger $nf $xc] - 0.165}]
    set x2 [expr {[last_finger $nf $xc] + 0.165}]
    set edge [expr {$sign > 0 ? $y0 + 10.0 : $y0}]
    lassign [band $edge $sign 0.11 0.44] p1 p2
    lassign [band $edge $sign 0.19 0.36] c1 c2
    rect poly $x1 $p1 $x2 $p2
    rect locali $x1 $c1 $x2 $c2
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {[first_finger $nf $xc] + $k * $::pitch}]
        rect pc [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
        rect mcon [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
    }
    lassign [band $edge $sign 0.14 0.50] m1 m2
    rect metal1 $x1 $m1 $x2 $m2
}

# Stack one source or drain strip up to its met3 bar
proc strip_via {x lo hi} {
    set mid [expr {($lo + $hi) / 2.0}]
    rect metal1 [expr {$x - 0.145}] $lo [expr {$x + 0.145}] $hi
    rect metal2 [expr {$x - 0.145}] $lo [expr {$x + 0.145}] $hi
    rect via1 [expr {$x - 0.13}] [expr {$lo + 0.08}] [expr {$x + 0.13}] [expr {$mid - 0.05}]
    rect via2 [expr {$x - 0.14}] [expr {$mid + 0.05}] [expr {$x + 0.14}] [expr {$hi - 0.08}]
}

# Groups
set fingers(M1) 8
set fingers(M1B) 3
set fingers(M2) 4
set fingers(M2B) 3
set fingers(dummy) 2
set nets(M1) {s1 d1}
set nets(M1B) {rep_s rep_d}
set nets(M2) {s2 d2}
set nets(M2B) {rep_d vg1}
set nets(dummy) {vss vss}

# Source metal low and drain metal high, to keep the met1 of d1 and d2 away from their sources
set cover(M1) {-60 +40}
set cover(M2) {-60 +40}
set cover(M1B) {-45 +55}
set cover(M2B) {-45 +55}
set cover(dummy) {100 100}

# Left half of each row, mirrored into the right half
set half_row(1) {M1 M1B M1 M1B M1 M1B M1 M1B}
set half_row(2) {M2 M2B M2 M2B M2 M2B M2 M2B}

# met3 bars over each row's diffusion, sources below drains
set bars(1) {rep_s {0.15 1.40} s1 {1.80 4.60} rep_d {5.20 6.30} d1 {6.90 9.85}}
set bars(2) {rep_d {0.15 1.40} s2 {1.80 4.60} vg1 {5.20 6.30} d2 {6.90 9.85}}

# Heights from the bottom ring: bank, row 1, tap, row 2
set bank_lower [expr {$ring + 0.8 + 2.33}]
set bank_upper [expr {$bank_lower + 4.66 + 0.6}]
set row_y(1) [expr {$bank_upper + 2.33 + 2.14}]
set row_y(2) [expr {$row_y(1) + 12.6}]
set tap [expr {$row_y(1) + 11.62}]
set ring_top [expr {$row_y(2) + 10.5 + 1.0 + $ring}]

# Extent of some kinds of group in a row
proc span {row kinds} {
    set lo 1e9
    set hi -1e9
    foreach group $::groups($row) {
        lassign $group kind nf xc
        if {$kind in $kinds} {
            set lo [expr {min($lo, $xc - [half $nf])}]
            set hi [expr {max($hi, $xc + [half $nf])}]
        }
    }
    return [list $lo $hi]
}

if {[catch {

drc off
load lna_core

# Place the rows
foreach row {1 2} {
    puts "lna_core: placing row $row"
    set order [concat dummy $half_row($row) [lreverse $half_row($row)] dummy]
    set count [llength $order]
    set x $row_x
    set groups($row) {}
    for {set n 0} {$n < $count} {incr n} {
        set kind [lindex $order $n]
        set nf $fingers($kind)
        set xc [expr {$x + [half $nf]}]
        set flipped [expr {$n >= $count / 2}]
        nfet row${row}_$n $nf $xc $row_y($row) $flipped $cover($kind)
        lappend groups($row) [list $kind $nf $xc $flipped]
        set x [expr {$xc + [half $nf] + $gap}]
    }
    set row_end($row) [expr {$x - $gap}]
}

# Place the source bank, two rows of nine under row 1
puts "lna_core: placing the source bank"
set bank_x [expr {($row_x + $row_end(1)) / 2.0}]
set bank_lo [expr {$bank_x - (8 * 6.21 + 5.73) / 2.0}]
set bank_hi [expr {$bank_x + (8 * 6.21 + 5.73) / 2.0}]
foreach {name yc} [list bank_upper $bank_upper bank_lower $bank_lower] {
    set x [format %.3fum $bank_lo]
    set y [format %.3fum [expr {$yc - 2.33}]]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name w 5.73 l 0.51 nx 9 guard 0
}

load lna_core
select clear

# Columns beside the rows
set left_join {1.5 2.3}
set right_join [list [expr {$row_end(1) + 0.6}] [expr {$row_end(1) + 1.4}]]
set rep_d_join [list [expr {$row_end(1) + 1.8}] [expr {$row_end(1) + 3.0}]]
set ring_right [expr {$row_end(1) + 3.2 + $ring}]
set inner_right [expr {$ring_right - $ring}]

# Contact the gates and stack the strips
puts "lna_core: strapping the groups"
foreach row {1 2} {
    set y0 $row_y($row)
    foreach group $groups($row) {
        lassign $group kind nf xc flipped
        set pair $nets($kind)
        if {$flipped && $nf % 2} { set pair [lreverse $pair] }
        gate_end $nf $xc $y0 1
        gate_end $nf $xc $y0 -1
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$xc + ($j - $nf / 2.0) * $pitch}]
            if {$kind eq "dummy"} {
                # Tie a dummy's middle strip to its gate bars in li
                if {$j == 1} {
                    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.25}] [expr {$x + 0.085}] $y0
                    rect locali [expr {$x - 0.085}] [expr {$y0 + 10.0}] [expr {$x + 0.085}] [expr {$y0 + 10.25}]
                }
                continue
            }
            lassign [dict get $bars($row) [lindex $pair [expr {$j % 2}]]] lo hi
            strip_via $x [expr {$y0 + $lo}] [expr {$y0 + $hi}]
        }
    }
}

# Join row 1's gates, g1 up a via stack at each M1 group and vg1 on the outer met2 bus
# g1 has no met2 bus. Each M1 group rises on its own to the met5 straps, so g1's metal stays
# off the vg1 bus and the source and drain bars.
lassign [span 1 M1] m1_lo m1_hi
lassign [span 1 M1B] m1b_lo m1b_hi
set stack_half 1.39
set strap(lower) [list [expr {$row_y(1) - 1.20}] [expr {$row_y(1) + 0.40}]]
set strap(upper) [list [expr {$row_y(1) + 10.45}] [expr {$row_y(1) + 12.45}]]
set landing(lower) [list [expr {$row_y(1) - 1.06}] [expr {$row_y(1) + 0.12}]]
set landing(upper) [list [expr {$row_y(1) + 10.60}] [expr {$row_y(1) + 11.78}]]
foreach sign {1 -1} side {upper lower} {
    set edge [expr {$sign > 0 ? $row_y(1) + 10.0 : $row_y(1)}]
    lassign [band $edge $sign 0.14 0.60] g1_lo g1_hi
    lassign [band $edge $sign 1.00 1.40] vg1_lo vg1_hi
    lassign [band $edge $sign 0.19 0.45] g1_via1 g1_via2
    lassign [band $edge $sign 1.07 1.33] vg1_via1 vg1_via2
    lassign [band $edge $sign 0.14 1.40] stub_lo stub_hi
    lassign [band $edge $sign 0.28 0.60] cut_lo cut_hi
    lassign $landing($side) land_lo land_hi
    rect metal2 $m1b_lo $vg1_lo [lindex $right_join 1] $vg1_hi
    foreach group $groups(1) {
        lassign $group kind nf xc
        set x1 [first_finger $nf $xc]
        set x2 [last_finger $nf $xc]
        if {$kind eq "M1"} {
            set left [expr {$xc - $stack_half}]
            set right [expr {$xc + $stack_half}]
            rect metal2 $left $g1_lo $right $g1_hi
            rect metal3 $left [expr {$cut_lo - 0.03}] $right [expr {$cut_hi + 0.03}]
            rect metal4 $left [expr {min($land_lo, $cut_lo) - 0.01}] $right [expr {max($land_hi, $cut_hi) + 0.01}]
            rect via1 [expr {$left + 0.09}] $g1_via1 [expr {$right - 0.09}] $g1_via2
            rect via2 [expr {$left + 0.09}] $cut_lo [expr {$right - 0.09}] $cut_hi
            rect via3 [expr {$left + 0.09}] $cut_lo [expr {$right - 0.09}] $cut_hi
            rect via4 $left $land_lo $right $land_hi
        } elseif {$kind eq "M1B"} {
            rect metal1 [expr {$x1 - 0.165}] $stub_lo [expr {$x2 + 0.165}] $stub_hi
            rect via1 $x1 $vg1_via1 $x2 $vg1_via2
        }
    }
}

# Strap g1 on met5 over both gate ends, joined at the left edge
# The lower strap stays 1.6 um above the macro's met5 vss strap over the bank (met5.2).
set strap_end [expr {$m1_hi - 0.5}]
foreach side {lower upper} {
    lassign $strap($side) lo hi
    rect metal5 0 $lo $strap_end $hi
}
set joiner {0 2.3}
rect metal5 [lindex $joiner 0] [lindex $strap(lower) 0] [lindex $joiner 1] [lindex $strap(upper) 1]

# Land the g1 port on met4 under the joiner's top
set pin [list [expr {[lindex $strap(upper) 0] - 0.12}] [expr {[lindex $strap(upper) 1] + 0.12}]]
rect metal4 0 [lindex $pin 0] 2.3 [lindex $pin 1]
rect via4 0.12 [expr {[lindex $strap(upper) 0] + 0.12}] 1.9 [expr {[lindex $strap(upper) 1] - 0.12}]

# Take vg1's sense wire from M1B's lower gate bus down to the bottom edge
# This bus carries only gate current. The replica's 1.5 mA enters at the M2B drain bar.
set sense {1.2 1.8}
lassign [band $row_y(1) -1 1.00 1.40] vg1_lo vg1_hi
rect metal2 [lindex $sense 0] $vg1_lo $m1b_lo $vg1_hi
rect metal2 [lindex $sense 0] 0 [lindex $sense 1] $vg1_hi

# Join row 2's gates, all vg2, with one met1 bar at each end
# The bars stop short of the dummies, whose generated gate pads are vss.
lassign [span 2 {M2 M2B}] row2_lo row2_hi
foreach sign {1 -1} {
    set edge [expr {$sign > 0 ? $row_y(2) + 10.0 : $row_y(2)}]
    lassign [band $edge $sign 0.14 0.50] m1 m2
    rect metal1 $row2_lo $m1 $row2_hi $m2
    rect metal2 [lindex $left_join 0] $m1 [expr {$row2_lo + 0.8}] $m2
    rect via1 [expr {$row2_lo + 0.1}] [expr {$m1 + 0.05}] [expr {$row2_lo + 0.7}] [expr {$m2 - 0.05}]
}

# Take vg2 out to the right edge from the upper bar
set vg2_exit [list [expr {$row_y(2) + 10.14}] [expr {$row_y(2) + 10.90}]]
rect metal2 [expr {$row2_hi - 0.8}] [lindex $vg2_exit 0] $ring_right [lindex $vg2_exit 1]
rect via1 [expr {$row2_hi - 0.7}] [expr {$row_y(2) + 10.19}] [expr {$row2_hi - 0.1}] [expr {$row_y(2) + 10.45}]

# Draw the met3 bars, the RF bars out to the left edge and vg1 to the right
puts "lna_core: drawing the bars and joiners"
foreach row {1 2} {
    set y0 $row_y($row)
    set main [expr {$row == 1 ? "M1" : "M2"}]
    set copy [expr {$row == 1 ? "M1B" : "M2B"}]
    foreach {net range} $bars($row) {
        lassign $range lo hi
        switch $net {
            rep_s {
                lassign [span 1 M1B] x1 x2
                set x1 [expr {$x1 - 0.3}]
                set x2 [expr {$x2 + 0.3}]
            }
            rep_d {
                set x1 [expr {[lindex [span $row $copy] 0] - 0.3}]
                set x2 [lindex $rep_d_join 1]
            }
            vg1 {
                set x1 [expr {[lindex [span $row $copy] 0] - 0.3}]
                set x2 $ring_right
            }
            default {
                set x1 0
                set x2 [expr {[lindex [span $row $main] 1] + 0.3}]
            }
        }
        rect metal3 $x1 [expr {$y0 + $lo}] $x2 [expr {$y0 + $hi}]
    }
}

# Join row 2's vg2 bars at the left
lassign $left_join j1 j2
rect metal2 $j1 [expr {$row_y(2) - 0.50}] $j2 [expr {$row_y(2) + 10.50}]

# Join vg1 (met2) and rep_d (met3) at the right
lassign $right_join j1 j2
rect metal2 $j1 [expr {$row_y(1) - 1.40}] $j2 [expr {$row_y(2) + 6.30}]
rect via2 $j1 [expr {$row_y(2) + 5.28}] $j2 [expr {$row_y(2) + 6.22}]
lassign $rep_d_join j1 j2
rect metal3 $j1 [expr {$row_y(1) + 5.20}] $j2 [expr {$row_y(2) + 1.40}]

# Tie the dummies to the ring at mid row
foreach row {1 2} {
    set y0 $row_y($row)
    foreach n [list 0 [expr {[llength $groups($row)] - 1}]] {
        lassign [lindex $groups($row) $n] kind nf xc
        set lo [expr {$n == 0 ? $ring : $xc - [half $nf] + 0.03}]
        set hi [expr {$n == 0 ? $xc + [half $nf] - 0.03 : $inner_right}]
        rect metal1 $lo [expr {$y0 + 4.5}] $hi [expr {$y0 + 5.5}]
    }
}

# Strap the bank, rep_s on the inner heads and vss on the outer ones
puts "lna_core: strapping the source bank"
rect metal1 $bank_lo [expr {$bank_lower + 0.225}] $bank_hi [expr {$bank_upper - 0.225}]
set outer [list [expr {$bank_lower - 2.27}] [expr {$bank_lower - 0.225}] \
               [expr {$bank_upper + 0.225}] [expr {$bank_upper + 2.27}]]
foreach {lo hi} $outer {
    rect metal1 $bank_lo $lo $bank_hi $hi
    rect metal2 $bank_lo $lo $bank_hi $hi
    rect via1 [expr {$bank_lo + 0.1}] [expr {$lo + 0.1}] [expr {$bank_hi - 0.1}] [expr {$hi - 0.1}]
}

# Drop rep_s to the bank under each M1B group
set middle [expr {($bank_upper + $bank_lower) / 2.0}]
foreach group $groups(1) {
    lassign $group kind nf xc
    if {$kind ne "M1B"} continue
    rect metal3 [expr {$xc - 0.5}] [expr {$middle - 1.2}] [expr {$xc + 0.5}] [expr {$row_y(1) + 1.40}]
    rect metal2 [expr {$xc - 0.5}] [expr {$middle - 1.2}] [expr {$xc + 0.5}] [expr {$middle + 1.2}]
    rect via2 [expr {$xc - 0.4}] [expr {$middle + 0.1}] [expr {$xc + 0.4}] [expr {$middle + 1.1}]
    rect via1 [expr {$xc - 0.4}] [expr {$middle - 1.1}] [expr {$xc + 0.4}] [expr {$middle - 0.1}]
}

# Return the bank's outer heads to the left edge on a met4 plate of their own
# The plate is the port vss_in and never meets the ring, so the replica's 1.5 mA returns at the
# ground end of Ls and shares no metal with the ring or other returns.
set gaps {}
foreach group $groups(1) {
    lassign $group kind nf xc
    if {$kind eq "M1B"} {
        lappend gaps [expr {$xc - 0.8}] [expr {$xc + 0.8}]
    }
}
set pieces [concat $bank_lo [lsort -real $gaps] $bank_hi]
foreach {lo hi} $outer row {lower upper} {
    set spans [expr {$row eq "lower" ? [list $bank_lo $bank_hi] : $pieces}]
    foreach {x1 x2} $spans {
        rect metal3 $x1 $lo $x2 $hi
        rect via2 [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
        rect via3 [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
    }
}
set plate [list [lindex $outer 0] [lindex $outer 3]]
rect metal4 0 [lindex $plate 0] $bank_hi [lindex $plate 1]

# Substrate ring, and a tap between the rows
puts "lna_core: drawing the substrate ring"
set top [expr {$ring_top - $ring}]
foreach {x1 y1 x2 y2} [list 0 0 $ring_right $ring 0 $top $ring_right $ring_top \
                           0 0 $ring $ring_top $inner_right 0 $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {layer near far} {psc 0.2 0.37 mcon 0.6 0.77} {
    set right_near [expr {$ring_right - $near}]
    set right_far [expr {$ring_right - $far}]
    set top_near [expr {$ring_top - $near}]
    set top_far [expr {$ring_top - $far}]
    rect $layer $near $near $right_near $far
    rect $layer $near $top_far $right_near $top_near
    rect $layer $near $near $far $top_near
    rect $layer $right_far $near $right_near $top_near
}
rect psd $ring [expr {$tap - 0.205}] $inner_right [expr {$tap + 0.205}]
rect locali $ring [expr {$tap - 0.205}] $inner_right [expr {$tap + 0.205}]
rect psc [expr {$ring + 0.3}] [expr {$tap - 0.085}] [expr {$inner_right - 0.3}] [expr {$tap + 0.085}]

# Label the ports, RF and vss_in at the left edge, and the bias inputs and vss at the right
proc port_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}
foreach {row net} {1 s1 1 d1 2 s2 2 d2} {
    lassign [dict get $bars($row) $net] lo hi
    port_label $net metal3 0.5 [expr {$row_y($row) + ($lo + $hi) / 2.0}]
}
# Keep g1's label off the port's via4, where the macro would read it back as met5
port_label g1 metal4 2.05 [expr {([lindex $strap(upper) 0] + [lindex $strap(upper) 1]) / 2.0}]
port_label vss_in metal4 0.5 [expr {([lindex $plate 0] + [lindex $plate 1]) / 2.0}]
port_label vss metal1 [expr {$ring_right - 0.5}] 0.5
lassign [dict get $bars(2) vg1] lo hi
port_label vg1 metal3 [expr {$ring_right - 0.5}] [expr {$row_y(2) + ($lo + $hi) / 2.0}]
port_label vg2 metal2 [expr {$ring_right - 0.5}] [expr {([lindex $vg2_exit 0] + [lindex $vg2_exit 1]) / 2.0}]

gds write lna_core
puts "lna_core: wrote lna_core.gds, [format %.2f $ring_right] by [format %.2f $ring_top] um"

} problem]} {
    puts "lna_core: failed: $problem"
}
quit -noprompt
