# LNA follower layout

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
proc strip {nf xc j} { expr {$xc + ($j - $nf / 2.0) * $::pitch} }

# Place a generated nfet group with its diffusion from y0 to y0 + w
proc nfet {name w nf xc y0} {
    set x [format %.3fum [expr {$xc - [half $nf]}]]
    set y [format %.3fum [expr {$y0 - 0.44}]]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf $nf guard 0
}

# Contact every finger of a group at one end, with a met1 bar reaching far from the diffusion
# At l = 0.15 the generator contacts alternate fingers at one end only, so a poly bar with a
# contact over each finger is drawn at both ends. A poly contact has 152 ohm, so a second row
# of contacts nearly halves their share of the gate resistance.
proc gate_end {nf xc edge sign far {rows 1}} {
    set x1 [expr {[first_finger $nf $xc] - 0.165}]
    set x2 [expr {[last_finger $nf $xc] + 0.165}]
    set reach [expr {0.44 + ($rows - 1) * 0.36}]
    lassign [band $edge $sign 0.11 $reach] p1 p2
    rect poly $x1 $p1 $x2 $p2
    for {set row 0} {$row < $rows} {incr row} {
        set near [expr {0.19 + $row * 0.36}]
        lassign [band $edge $sign $near [expr {$near + 0.17}]] c1 c2
        rect locali $x1 $c1 $x2 $c2
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {[first_finger $nf $xc] + $k * $::pitch}]
            rect pc [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
            rect mcon [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
        }
    }
    lassign [band $edge $sign 0.14 $far] m1 m2
    rect metal1 $x1 $m1 $x2 $m2
}

# Take a source or drain strip from the diffusion to a met3 bar on met2
proc strip_to_bar {x y0 w lo hi} {
    rect metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] [expr {$y0 + $w}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.08}] [expr {$x + 0.13}] [expr {$y0 + $w - 0.08}]
    rect metal2 [expr {$x - 0.145}] [expr {min($y0, $lo)}] [expr {$x + 0.145}] [expr {max($y0 + $w, $hi)}]
    rect via2 [expr {$x - 0.14}] [expr {$lo + 0.08}] [expr {$x + 0.14}] [expr {$hi - 0.08}]
}

# Groups, M4 between dummies
set groups {
    M3    5 32
    left  2 2
    M4    2 50
    right 2 2
}

# Heights from the bottom of the diffusion
set y0 5.1
set out_bar [list [expr {$y0 - 3.6}] [expr {$y0 - 1.4}]]
set vss_bar [list [expr {$y0 + 2.9}] [expr {$y0 + 5.1}]]
set vdd_bar [list [expr {$y0 + 6.5}] [expr {$y0 + 8.7}]]
set ring_top [expr {$y0 + 10.2}]

if {[catch {

drc off
load lna_sf

# Place the groups in one row
puts "lna_sf: placing M3, M4 and the dummies"
set x $row_x
foreach {name w nf} $groups {
    set xc [expr {$x + [half $nf]}]
    nfet $name $w $nf $xc $y0
    set place($name) [list $w $nf $xc]
    set x [expr {$xc + [half $nf] + $gap}]
}
set row_end [expr {$x - $gap}]
set ring_right [expr {$row_end + 2.0 + $ring}]
set inner_right [expr {$ring_right - $ring}]

load lna_sf
select clear

# Contact M3's gates at both ends on wide met1 bars, joined by a column at the left
# The bars reach 1.2 um from the diffusion, which keeps their share of the gate resistance small.
puts "lna_sf: strapping M3"
lassign $place(M3) w nf xc
set column {1.3 2.5}
foreach {edge sign} [list $y0 -1 [expr {$y0 + $w}] 1] {
    gate_end $nf $xc $edge $sign 1.2 2
    lassign [band $edge $sign 0.14 1.2] m1 m2
    rect metal1 [lindex $column 0] $m1 [first_finger $nf $xc] $m2
}
rect metal1 [lindex $column 0] [expr {$y0 - 1.2}] [lindex $column 1] [expr {$y0 + $w + 1.2}]

# Take the drains up to vdd and the sources down to out
for {set j 0} {$j <= $nf} {incr j} {
    set bar [lindex [list $out_bar $vdd_bar] [expr {$j % 2}]]
    strip_to_bar [strip $nf $xc $j] $y0 $w {*}$bar
}

# Take d2 from the column to the left edge on met3, through via arrays along the column
set d2_y [list [expr {$y0 + 0.5}] [expr {$y0 + 4.5}]]
lassign $d2_y lo hi
rect metal2 [lindex $column 0] $lo [lindex $column 1] $hi
foreach cut {via1 via2} {
    rect $cut [expr {[lindex $column 0] + 0.1}] [expr {$lo + 0.1}] [expr {[lindex $column 1] - 0.1}] [expr {$hi - 0.1}]
}
rect metal3 0 $lo [lindex $column 1] $hi

# Strap the sink, drains down to out and sources up to vss
puts "lna_sf: strapping M4 and the dummies"
lassign $place(M4) w nf xc
gate_end $nf $xc $y0 -1 0.5
gate_end $nf $xc [expr {$y0 + $w}] 1 0.5
for {set j 0} {$j <= $nf} {incr j} {
    set bar [lindex [list $vss_bar $out_bar] [expr {$j % 2}]]
    strip_to_bar [strip $nf $xc $j] $y0 $w {*}$bar
}

# Take vsf from the lower gate bar to the right edge on met2, over the right dummy
set last [last_finger $nf $xc]
set vsf_y [band $y0 -1 0.14 0.50]
rect metal1 [expr {$last + 0.05}] [lindex $vsf_y 0] [expr {$last + 0.37}] [lindex $vsf_y 1]
rect via1 [expr {$last + 0.08}] [lindex $vsf_y 0] [expr {$last + 0.34}] [lindex $vsf_y 1]
rect metal2 [expr {$last + 0.05}] [lindex $vsf_y 0] $ring_right [lindex $vsf_y 1]

# Tie each dummy's gates to its middle strip in li, and every strip to vss in met1
foreach name {left right} {
    lassign $place($name) w nf xc
    gate_end $nf $xc $y0 -1 0.5
    gate_end $nf $xc [expr {$y0 + $w}] 1 0.5
    set x [strip $nf $xc 1]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.25}] [expr {$x + 0.085}] $y0
    rect locali [expr {$x - 0.085}] [expr {$y0 + $w}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.25}]
}
lassign $place(left) w nf xc
set lo [expr {$xc - [half $nf] + 0.03}]
set hi [expr {[strip [lindex $place(M4) 1] [lindex $place(M4) 2] 0] + 0.145}]
rect metal1 $lo [expr {$y0 + 0.6}] $hi [expr {$y0 + 1.4}]
lassign $place(right) w nf xc
rect metal1 [expr {$xc - [half $nf] + 0.03}] [expr {$y0 + 0.6}] $inner_right [expr {$y0 + 1.4}]

# Draw the trunks, out and vss to the right edge, vdd across the whole cell
puts "lna_sf: drawing the trunks"
set m3_left [expr {[strip [lindex $place(M3) 1] [lindex $place(M3) 2] 0] - 0.3}]
set m4_left [expr {[strip [lindex $place(M4) 1] [lindex $place(M4) 2] 0] - 0.3}]
rect metal3 $m3_left [lindex $out_bar 0] $ring_right [lindex $out_bar 1]
rect metal3 $m4_left [lindex $vss_bar 0] $ring_right [lindex $vss_bar 1]
rect metal3 0 [lindex $vdd_bar 0] $ring_right [lindex $vdd_bar 1]

# Draw the substrate ring and tie it to the vss trunk at the right
puts "lna_sf: drawing the substrate ring"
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
lassign $vss_bar lo hi
rect metal2 $inner_right $lo $ring_right $hi
rect via1 [expr {$inner_right + 0.1}] [expr {$lo + 0.1}] [expr {$ring_right - 0.1}] [expr {$lo + 1.0}]
rect via2 [expr {$inner_right + 0.1}] [expr {$lo + 0.1}] [expr {$ring_right - 0.1}] [expr {$lo + 1.0}]

# Label the ports at the edges
proc port_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}
set right_label [expr {$ring_right - 0.5}]
port_label d2 metal3 0.5 [expr {$y0 + 2.5}]
port_label vdd metal3 0.5 [expr {[tcl::mathfunc::max {*}$vdd_bar] - 1.1}]
port_label out metal3 $right_label [expr {[tcl::mathfunc::max {*}$out_bar] - 1.1}]
port_label vss metal3 $right_label [expr {[tcl::mathfunc::max {*}$vss_bar] - 0.5}]
port_label vsf metal2 $right_label [expr {([lindex $vsf_y 0] + [lindex $vsf_y 1]) / 2.0}]

gds write lna_sf
puts "lna_sf: wrote lna_sf.gds, [format %.2f $ring_right] by [format %.2f $ring_top] um"

} problem]} {
    puts "lna_sf: failed: $problem"
}
quit -noprompt
