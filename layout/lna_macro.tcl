# LNA macro layout

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Stack metal from one level to another, with via arrays between
set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}
proc stack {x1 y1 x2 y2 from to} {
    set low [lsearch $::metals $from]
    set high [lsearch $::metals $to]
    for {set k $low} {$k <= $high} {incr k} {
        rect [lindex $::metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $low} {$k < $high} {incr k} {
        set cut [lindex $::cuts $k]
        set inset [expr {$cut eq "via4" ? 0.2 : 0.1}]
        rect $cut [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Port order, class and use of the macro's pins, the order as in its schematic
# The coil pins are bidirectional analog ports, because a lumped coil joins two of them
# outside the macro and LEF has no way to name the coil itself.
set pin_kinds {
    rfin {input analog} rfout {output analog} iref {input analog}
    trim0 {input signal} trim1 {input signal} trim2 {input signal} trim3 {input signal}
    pd {input signal}
    vdd_core {bidirectional power} vdd {bidirectional power} vss {bidirectional ground}
    gate_in {bidirectional analog} g1 {bidirectional analog} s1 {bidirectional analog}
    d1 {bidirectional analog} s2 {bidirectional analog} d2 {bidirectional analog}
    vss_in {bidirectional ground}
    ltrim0 {input signal} ltrim1 {input signal} ltrim2 {input signal} ltrim3 {input signal}
    ltrim4 {input signal}
}

# Label a port on a metal pad of the top cell, 0.1 um inside the macro edge
# Magic's -hide writes a LEF pin as the plain metal around its label and cuts only that out of
# the obstruction. A label at the pad's centre landed on a via array or beyond a via, which left
# the pins gate_in and vss at the left edge walled in by obstruction.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$y1 == 0} {
        set y 0.1
    } elseif {$x1 == 0} {
        set x 0.1
    } elseif {$x2 == $::right_edge} {
        set x [expr {$x2 - 0.1}]
    } else {
        set y [expr {$y2 - 0.1}]
    }
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    set index [expr {[lsearch [dict keys $::pin_kinds] $name] + 1}]
    if {$index == 0} {
        error "pin $name has no port class"
    }
    lassign [dict get $::pin_kinds $name] class use
    port make $index
    port class $class
    port use $use
}

# Find a block's port label, its position in the block's own um and its layer
proc find_port {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select area labels
    set layer [setlabel layer]
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $layer]
}

# Generate a kit device and move it to put its lower left corner at x, y
proc device {name x y kind args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# Place a MIM array by its lower left corner and join its plates on met4 bars outside it
# The generator draws each column's top plate on a wide met4 strip and its bottom plate on a
# thin strip at the column's right, both running the array's height. Extensions from one kind
# of strip reach a bar 0.5 um beyond the array, so the bars never touch the other kind.
proc mim {name x y size nx ny top_side} {
    device $name $x $y cap_mim_m3_1 w $size l $size nx $nx ny $ny
    set pitch [expr {$size + 3.06}]
    set height [expr {$ny * ($size + 1.6)}]
    set width [expr {$nx * $pitch - 1.2}]
    set bottom_side [expr {-$top_side}]
    foreach side [list $top_side $bottom_side] {
        set edge [expr {$side > 0 ? $y + $height : $y}]
        set reach [expr {$edge + $side * 0.5}]
        for {set column 0} {$column < $nx} {incr column} {
            set left [expr {$x + $column * $pitch}]
            if {$side == $top_side} {
                rect metal4 [expr {$left + 0.395}] $edge [expr {$left + $size + 0.005}] $reach
            } else {
                rect metal4 [expr {$left + $size + 1.34}] $edge [expr {$left + $size + 1.86}] $reach
            }
        }
        rect metal4 $x $reach [expr {$x + $width}] [expr {$reach + $side * 2.0}]
    }
    return [list $width $height]
}

if {[catch {

drc off
units microns
if {[file exists lna_macro.mag]} {
    error "a stale lna_macro.mag lies in [pwd]"
}

# Read the blocks and their port labels
puts "lna_macro: reading the blocks"
gds readonly true
foreach block {lna_core lna_bias lna_sf} {
    if {![file exists $block.gds]} {
        error "$block.gds is missing in [pwd]"
    }
    # Refuse a file that is still being written
    # Magic reports a truncated GDS but reads on, and would write a broken copy of the block.
    set file [open $block.gds rb]
    seek $file -4 end
    set tail [read $file 4]
    close $file
    if {$tail ne "\x00\x04\x04\x00"} {
        error "$block.gds does not end in ENDLIB"
    }
    gds read $block.gds
}

# Check each port's layer against the wiring drawn below
set expected {
    lna_core {g1 metal4 s1 metal3 d1 metal3 s2 metal3 d2 metal3 vg1 metal3 vg2 metal2 vss metal1
              vss_in metal4}
    lna_bias {iref metal3 trim0 metal3 trim1 metal3 trim2 metal3 trim3 metal3 pd metal3
              vg1 metal3 vg2 metal3 vsf metal3 vdd metal3 vss metal3}
    lna_sf {d2 metal3 out metal3 vsf metal2 vdd metal3 vss metal3}
}
foreach {block layers} $expected {
    foreach {name layer} $layers {
        set found [find_port $block $name]
        if {[lindex $found 2] ne $layer} {
            error "$block has port $name on [lindex $found 2], not on $layer"
        }
        set block_port($block,$name) $found
    }
}

# Take the right edge from the bias, the widest block
load lna_bias
select top cell
lassign [box values] x1 y1 bias_x2 y2
select clear

load lna_macro
box 0 0 0 0

# Set the floor plan
# Cin, Rg and the core go up the left edge with the follower and the decoupling above them.
# The bias sits at the right, and the supply trunks and bias lanes run in a channel between.
set cin_y 3.0
set core_y 71.0
set sf_x 12.0
set sf_y 111.5
set bias_x 97.0
set bias_y 3.0
set vss_trunk {68.0 74.0}
set vdd_trunk {77.0 81.0}
set right_edge [expr {$bias_x + $bias_x2}]

# Move the port positions into the macro
foreach {block short x0 y0} [list lna_core core 0 $core_y lna_bias bias $bias_x $bias_y lna_sf sf $sf_x $sf_y] {
    foreach {name layer} [dict get $expected $block] {
        lassign $block_port($block,$name) x y
        set ${short}($name) [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
    }
}

# Place the blocks
puts "lna_macro: placing the blocks"
foreach {block x y} [list lna_core 0 $core_y lna_bias $bias_x $bias_y lna_sf $sf_x $sf_y] {
    box 0 0 0 0
    getcell $block child 0 0 parent [um $x] [um $y]
}

# Place Cin, rfin on the top plates below it and gate_in on the bottom plates above it
puts "lna_macro: drawing the capacitors and resistors"
lassign [mim cin 0 $cin_y 25 2 2 -1] cin_w cin_h
set cin_top [expr {$cin_y + $cin_h}]
pin rfin metal4 0 0 4.0 [expr {$cin_y - 0.5}]
pin gate_in metal4 0 [expr {$cin_top + 0.5}] 4.0 [expr {$cin_top + 2.5}]

# Place Rg upright between gate_in and the vg1 sense wire from the core's bottom edge
set rg_x 1.2
set rg_y [expr {$cin_top + 0.8}]
device rg $rg_x $rg_y res_high_po_0p69 w 0.69 l 8.6 guard 0
set head_x1 [expr {$rg_x + 0.05}]
set head_x2 [expr {$rg_x + 0.64}]
stack $head_x1 [expr {$rg_y + 0.1}] $head_x2 [expr {$rg_y + 1.7}] metal1 metal4
stack $head_x1 [expr {$rg_y + 10.7}] $head_x2 [expr {$rg_y + 12.6}] metal1 metal2
rect metal2 1.2 [expr {$rg_y + 10.7}] 1.8 [expr {$core_y + 0.5}]

# Place Rd0 upright above the core, d2 at its lower head and vdd_core at its upper head
set rd_x 3.0
set rd_y [expr {$core_y + 40.5}]
set rd_length 4.6
device rd0 $rd_x $rd_y res_high_po_5p73 w 5.73 l $rd_length guard 0
set rd_x2 [expr {$rd_x + 5.73}]
stack [expr {$rd_x + 0.1}] [expr {$rd_y + 0.15}] [expr {$rd_x2 - 0.1}] [expr {$rd_y + 2.0}] metal1 metal4
set rd_top [expr {$rd_y + $rd_length}]
stack [expr {$rd_x + 0.1}] [expr {$rd_top + 2.15}] [expr {$rd_x2 - 0.1}] [expr {$rd_top + 4.0}] metal1 metal4

# Place Cout right of the follower, sf_out bar below and rfout bar above
# Cout keeps the place it had beside the old 4-column decoupling, clear of Rd's vdd_core riser.
set cout_x 113.04
set cout_y [expr {[lindex $sf(out) 1] + 0.6}]
lassign [mim cout $cout_x $cout_y 20 2 2 -1] cout_w cout_h
set cout_top [expr {$cout_y + $cout_h}]

# Place the vg2 bypass right of Cout, vg2 bar below and vss bar above
set cbyp_x [expr {$cout_x + $cout_w + 6.0}]
set cbyp_y $cout_y
lassign [mim cbyp $cbyp_x $cbyp_y 25 2 2 -1] cbyp_w cbyp_h
set cbyp_top [expr {$cbyp_y + $cbyp_h}]

# Take rfout up from Cout's bar and out to the right edge above the bypass
set rfout_y [expr {$cbyp_top + 3.5}]
rect metal4 [expr {$cout_x + 25.0}] [expr {$cout_top + 0.5}] [expr {$cout_x + 29.0}] [expr {$rfout_y + 2.0}]
pin rfout metal4 [expr {$cout_x + 25.0}] $rfout_y $right_edge [expr {$rfout_y + 2.0}]

# Place the damped decoupling in a row above, vdd_core at the left and vdd at the right
# Each array has its top plates on the bar below it and its bottom plates on the bar above,
# which feeds a row of 16 poly units to the vss bar at the top edge.
set dec_y [expr {$rfout_y + 5.5}]
lassign [mim cdec_core 0 $dec_y 25 7 6 -1] dec_w dec_h
set cvdd_x [expr {$dec_w + 8.0}]
mim cdec_vdd $cvdd_x $dec_y 25 7 6 -1
set dec_top [expr {$dec_y + $dec_h}]
set bank_y [expr {$dec_top + 3.3}]
foreach {name x} [list rdec_core 2.0 rdec_vdd [expr {$cvdd_x + 2.0}]] {
    device $name $x $bank_y res_high_po_5p73 w 5.73 l 0.51 nx 16 guard 0
    set x2 [expr {$x + 15 * 6.21 + 5.73}]
    set lower [list [expr {$bank_y + 0.06}] [expr {$bank_y + 2.105}]]
    set upper [list [expr {$bank_y + 2.555}] [expr {$bank_y + 4.6}]]
    stack $x [lindex $lower 0] $x2 [lindex $lower 1] metal1 metal4
    rect metal4 $x [expr {$dec_top + 0.5}] $x2 [lindex $lower 1]
    stack $x [lindex $upper 0] $x2 [lindex $upper 1] metal1 metal5
}
set top_edge [expr {$bank_y + 6.6}]
rect metal5 0 [expr {$bank_y + 2.555}] $right_edge $top_edge

# Tie vdd_core's bar to Rd0's upper head and to its pin
pin vdd_core metal4 0 [expr {$dec_y - 2.5}] 4.0 [expr {$dec_y - 0.5}]
rect metal4 $rd_x [expr {$rd_top + 2.15}] $rd_x2 [expr {$dec_y - 2.5}]

# Draw the RF wiring
puts "lna_macro: drawing the RF wiring"

# Take d2 from the core's drain bar up past Rd to the follower's input
lassign $core(d2) x d2_y
lassign $sf(d2) x sf_d2_y
rect metal4 $rd_x [expr {$d2_y - 1.3}] $rd_x2 [expr {$rd_y + 2.0}]
rect metal4 $rd_x [expr {$rd_y - 0.5}] [expr {$sf_x + 2.3}] [expr {$rd_y + 2.0}]
rect metal4 [expr {$rd_x2 + 0.8}] [expr {$rd_y - 0.5}] [expr {$sf_x + 2.3}] [expr {$sf_d2_y + 1.8}]
stack [expr {$rd_x + 0.2}] [expr {$d2_y - 1.2}] [expr {$rd_x2 - 0.2}] [expr {$d2_y + 1.2}] metal3 metal4
stack [expr {$sf_x + 0.2}] [expr {$sf_d2_y - 1.8}] [expr {$sf_x + 2.3}] [expr {$sf_d2_y + 1.8}] metal3 metal4

# Join the follower's output to Cout's sf_out bar
lassign $sf(out) out_x out_y
stack [expr {$out_x - 3.0}] [expr {$out_y - 1.0}] [expr {$out_x + 0.4}] [expr {$out_y + 1.0}] metal3 metal4
rect metal4 [expr {$out_x - 3.0}] [expr {$cout_y - 2.5}] [expr {$cout_x + 1.0}] [expr {$out_y + 1.0}]

# Pin the core's RF ports at the left edge
foreach name {s1 d1 s2 d2} {
    lassign $core($name) x y
    pin $name metal3 0 [expr {$y - 0.6}] 2.0 [expr {$y + 0.6}]
}
lassign $core(g1) x y
pin g1 metal4 0 [expr {$y - 1.0}] 2.3 [expr {$y + 1.0}]

# Draw the supplies
puts "lna_macro: drawing the supplies"

# Pin the replica's return at the left edge as vss_in, the ground end of Ls
lassign $core(vss_in) x a_y
pin vss_in metal4 0 [expr {$a_y - 4.2}] 4.0 [expr {$a_y + 4.2}]

# Tie the core's substrate ring to the vss trunk at its lower right corner
lassign $core(vss) ring_x ring_y
set ring_tie [list $core_y [expr {$core_y + 2.0}]]
rect metal1 [expr {$ring_x - 0.4}] [lindex $ring_tie 0] [lindex $vss_trunk 1] [lindex $ring_tie 1]
stack [lindex $vss_trunk 0] [lindex $ring_tie 0] [lindex $vss_trunk 1] [lindex $ring_tie 1] metal1 metal5

# Run the vss trunk from the bottom edge to the damping bar at the top edge
lassign $vss_trunk v1 v2
rect metal5 $v1 0 $v2 $top_edge
pin vss metal5 $v1 0 $v2 2.0
rect metal5 $v1 [expr {$cbyp_top + 0.5}] [expr {$cbyp_x + $cbyp_w}] [expr {$cbyp_top + 2.5}]
stack [expr {$cbyp_x + 1.0}] [expr {$cbyp_top + 0.5}] [expr {$cbyp_x + $cbyp_w - 1.0}] [expr {$cbyp_top + 2.5}] metal4 metal5

# Bring the follower and bias returns onto the trunk
lassign $sf(vss) x y
rect metal3 [expr {$x - 0.4}] [expr {$y - 1.0}] $v2 [expr {$y + 1.0}]
stack $v1 [expr {$y - 2.6}] $v2 [expr {$y + 1.4}] metal3 metal5
lassign $bias(vss) x y
rect metal3 $v1 [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
stack $v1 [expr {$y - 1.5}] $v2 [expr {$y + 0.3}] metal3 metal5

# Run the vdd trunk from the bottom edge to the follower's drain bar and the bias's supply track
lassign $vdd_trunk w1 w2
lassign $sf(vdd) x sf_vdd_y
rect metal5 $w1 0 $w2 [expr {$sf_vdd_y + 1.1}]
pin vdd metal5 $w1 0 $w2 2.0
rect metal3 [expr {$x + 49.0}] [expr {$sf_vdd_y - 1.1}] $w2 [expr {$sf_vdd_y + 1.1}]
stack [expr {$w1 - 0.8}] [expr {$sf_vdd_y - 1.1}] [expr {$w2 + 0.8}] [expr {$sf_vdd_y + 3.1}] metal3 metal5
lassign $bias(vdd) x y
rect metal3 $w1 [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
stack $w1 [expr {$y - 0.3}] $w2 [expr {$y + 1.7}] metal3 metal5

# Carry vdd from the trunk's top to the right edge and up to its decoupling bar
set riser [list [expr {$right_edge - 6.0}] [expr {$right_edge - 2.0}]]
rect metal5 $w1 [expr {$sf_vdd_y - 1.1}] [lindex $riser 1] [expr {$sf_vdd_y + 3.1}]
rect metal5 [lindex $riser 0] [expr {$sf_vdd_y - 1.1}] [lindex $riser 1] [expr {$dec_y - 0.5}]
stack [lindex $riser 0] [expr {$dec_y - 2.5}] [lindex $riser 1] [expr {$dec_y - 0.5}] metal4 metal5
rect metal4 [expr {$cvdd_x + $dec_w - 1.0}] [expr {$dec_y - 2.5}] [lindex $riser 1] [expr {$dec_y - 0.5}]

# Draw the bias wiring, met3 hops from the block edges to met2 lanes in the channel
puts "lna_macro: drawing the bias wiring"

# Feed vg1 from the bias into the M2B drain bar, 1.5 mA
set lane {86.5 87.5}
lassign $lane l1 l2
lassign $core(vg1) x y
rect metal3 [expr {$x - 0.4}] [expr {$y - 1.25}] $l2 [expr {$y + 1.25}]
set top $y
lassign $bias(vg1) x y
rect metal3 $l1 [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
rect metal3 $l1 [expr {$y - 1.4}] $l2 [expr {$y + 0.3}]
rect metal2 $l1 [expr {$y - 1.4}] $l2 [expr {$top + 1.25}]
rect via2 [expr {$l1 + 0.1}] [expr {$y - 1.3}] [expr {$l2 - 0.1}] [expr {$y + 0.2}]
rect via2 [expr {$l1 + 0.1}] [expr {$top - 1.15}] [expr {$l2 - 0.1}] [expr {$top + 1.15}]

# Take vg2 from the bias to the core's upper gate bar and on to the bypass bar
set lane {89.0 89.6}
lassign $lane l1 l2
lassign $core(vg2) x core_vg2_y
rect metal2 [expr {$x - 0.4}] [expr {$core_vg2_y - 0.38}] $l2 [expr {$core_vg2_y + 0.38}]
lassign $bias(vg2) x y
rect metal3 $l1 [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
set vg2_run [expr {$bias_y + 105.5}]
rect metal2 $l1 [expr {$y - 0.3}] $l2 [expr {$vg2_run + 0.5}]
rect via2 [expr {$l1 + 0.05}] [expr {$y - 0.25}] [expr {$l2 - 0.05}] [expr {$y + 0.25}]
rect metal3 $l1 [expr {$vg2_run - 0.5}] [expr {$cbyp_x + 8.0}] [expr {$vg2_run + 0.5}]
rect via2 [expr {$l1 + 0.05}] [expr {$vg2_run - 0.45}] [expr {$l2 - 0.05}] [expr {$vg2_run + 0.45}]
stack [expr {$cbyp_x + 4.0}] [expr {$vg2_run - 0.5}] [expr {$cbyp_x + 8.0}] [expr {$cbyp_y - 0.6}] metal3 metal4

# Take vsf from the bias to the follower's sink gate
set lane {91.0 91.6}
lassign $lane l1 l2
lassign $sf(vsf) x sf_vsf_y
rect metal2 [expr {$x - 0.4}] [expr {$sf_vsf_y - 0.18}] $l2 [expr {$sf_vsf_y + 0.18}]
lassign $bias(vsf) x y
rect metal3 $l1 [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
rect metal2 $l1 [expr {$y - 0.3}] $l2 [expr {$sf_vsf_y + 0.18}]
rect via2 [expr {$l1 + 0.05}] [expr {$y - 0.25}] [expr {$l2 - 0.05}] [expr {$y + 0.25}]

# Shield vsf from sf_out with a met3 vss strip over it, tied to the follower's return stack
lassign $sf(out) out_x
set shield [list [expr {$sf_vsf_y - 0.9}] [expr {$sf_vsf_y + 0.6}]]
rect metal3 [expr {$out_x + 1.0}] [lindex $shield 0] $l2 [lindex $shield 1]
rect metal3 $v1 [lindex $shield 0] $v2 [expr {[lindex $sf(vss) 1] - 2.0}]

# Carry the vsf shield down over the lane where it passes under the sf_out bar
rect metal3 [expr {$l1 - 0.4}] [expr {$vg2_run + 0.9}] [expr {$l2 + 0.4}] [lindex $shield 0]

# Shield vg2 from the sf_out bar with a met4 vss strip over its wires, tied to the trunk
# The strip turns up between Cout and the bypass, so the bypass's vg2 plates face ground
# and not rfout, and ends on the bypass's vss bar.
lassign $core(vg2) x
set shield [list [expr {$vg2_run - 1.3}] [expr {$vg2_run + 2.1}]]
set gap [list [expr {$cout_x + $cout_w + 2.25}] [expr {$cbyp_x - 2.25}]]
rect metal4 [expr {$x - 0.8}] [lindex $shield 0] [lindex $gap 1] [lindex $shield 1]
stack $v1 [lindex $shield 0] $v2 [lindex $shield 1] metal4 metal5
rect metal4 [lindex $gap 0] [lindex $shield 0] [lindex $gap 1] [expr {$cbyp_top + 2.5}]
rect metal4 [lindex $gap 0] [expr {$cbyp_top + 0.5}] $cbyp_x [expr {$cbyp_top + 2.5}]

# Take the reference, power-down and trim inputs down to pins at the bottom edge
foreach {name l1} {pd 83.5 iref 85.0 trim0 92.0 trim1 93.2 trim2 94.4 trim3 95.6} {
    set l2 [expr {$l1 + 0.5}]
    lassign $bias($name) x y
    set half [expr {[string match trim* $name] ? 0.25 : 0.3}]
    rect metal3 $l1 [expr {$y - $half}] [expr {$x + 0.4}] [expr {$y + $half}]
    rect metal2 $l1 0 $l2 [expr {$y + $half}]
    rect via2 [expr {$l1 + 0.05}] [expr {$y - $half + 0.05}] [expr {$l2 - 0.05}] [expr {$y + $half - 0.05}]
    pin $name metal2 $l1 0 $l2 1.0
}

# Draw the load trim above the follower
puts "lna_macro: drawing the load trim"

# Order the load units along the row, dummies apart
# Unit n belongs to bit floor(log2 n). Each bit's units lie symmetric about the row's middle,
# where unit 1 sits, so a linear gradient along the row leaves the binary ratios in place.
set unit_order {16 8 17 4 18 9 19 2 20 10 21 5 22 11 23 1 24 12 25 6 26 13 27 3 28 14 29 7 30 15 31}
set unit_x0 13.0
set unit_pitch 1.25
set unit_y 129.0
set unit_length 9
set unit_top [expr {$unit_y + $unit_length}]
set switch_y [expr {$unit_top + 7.3}]
set ground_bar [list [expr {$unit_top + 3.9}] [expr {$unit_top + 4.3}]]
set supply_bar [list [expr {$unit_top + 4.6}] [expr {$unit_top + 5.6}]]
set tap_y [expr {$unit_top + 8.7}]
set last_x [expr {$unit_x0 + 32 * $unit_pitch}]
set inverter_x0 [expr {$last_x + 3.0}]
set inverter_pitch 2.0
set inverter_end [expr {$inverter_x0 + 4 * $inverter_pitch + 1.0}]
for {set bit 0} {$bit < 5} {incr bit} {
    set bus_y($bit) [expr {$unit_top + 10.1 + 0.7 * $bit}]
}

# Place the units upright, each with its switch above it
# Each unit's node and each gate bus carries the schematic's net name, so the macro's wiring
# reaches the same nets in the schematic that the model is fitted on.
# The switch's drain strip lines up with the unit's upper head and meets it on met1. The
# source takes a met2 stub down to the vdd_core bar and the gate a met1 line up to its bus.
set column 1
foreach unit $unit_order {
    for {set bit 0} {(2 << $bit) <= $unit} {incr bit} {}
    set x [expr {$unit_x0 + $column * $unit_pitch}]
    device unit_$unit [expr {$x - 0.175}] $unit_y res_high_po_0p35 w 0.35 l $unit_length guard 0
    rect via1 [expr {$x - 0.13}] [expr {$unit_y + 0.4}] [expr {$x + 0.13}] [expr {$unit_y + 0.9}]
    rect metal1 [expr {$x - 0.125}] [expr {$unit_top + 3}] [expr {$x + 0.125}] [expr {$switch_y - 0.7}]
    box [um $x] [um [expr {$unit_top + 3.5}]] [um $x] [um [expr {$unit_top + 3.5}]]
    label unit_$unit c metal1

    set gate_x [expr {$x - 0.22}]
    device switch_$unit [expr {$gate_x - 0.545}] [expr {$switch_y - 1.24}] pfet_01v8 w 1.5 l 0.15 guard 0 botc 0
    rect metal1 [expr {$x - 0.57}] [expr {$switch_y - 0.93}] [expr {$x - 0.31}] [expr {$switch_y - 0.27}]
    rect via1 [expr {$x - 0.57}] [expr {$switch_y - 0.9}] [expr {$x - 0.31}] [expr {$switch_y - 0.3}]
    rect metal2 [expr {$x - 0.57}] [expr {[lindex $supply_bar 0] + 0.4}] [expr {$x - 0.31}] [expr {$switch_y - 0.25}]
    rect metal1 [expr {$gate_x - 0.145}] [expr {$switch_y + 0.8}] [expr {$gate_x + 0.145}] [expr {$bus_y($bit) + 0.23}]
    rect via1 [expr {$gate_x - 0.13}] [expr {$bus_y($bit) - 0.13}] [expr {$gate_x + 0.13}] [expr {$bus_y($bit) + 0.13}]
    incr column
}

# Tie both heads of each dummy to the vss bar, over a met1 loop on its outer side
foreach {name x side} [list dummy_left $unit_x0 -1 dummy_right $last_x 1] {
    device $name [expr {$x - 0.175}] $unit_y res_high_po_0p35 w 0.35 l $unit_length guard 0
    set outer [expr {$x + $side * 0.7}]
    set inner [expr {$x - $side * 0.16}]
    rect metal1 [expr {$x + $side * 0.45}] [expr {$unit_y + 0.03}] $outer [expr {$unit_top + 4.13}]
    rect metal1 $inner [expr {$unit_y + 0.03}] $outer [expr {$unit_y + 0.5}]
    rect metal1 $inner [expr {$unit_top + 3.66}] $outer [lindex $ground_bar 1]
    rect via1 [expr {$x - 0.13}] [expr {[lindex $ground_bar 0] + 0.07}] [expr {$x + 0.13}] [expr {[lindex $ground_bar 1] - 0.07}]
}

# Join the lower heads on a met2 bar and take it to the d2 riser beside Rd0
set d2_left [expr {$rd_x2 + 0.8}]
set d2_right [expr {$d2_left + 2.07}]
rect metal2 $d2_left [expr {$unit_y + 0.3}] [expr {$last_x - $unit_pitch + 0.3}] [expr {$unit_y + 1.0}]
stack $d2_left [expr {$unit_y - 0.3}] $d2_right [expr {$unit_y + 1.0}] metal2 metal4
rect metal4 $d2_left [expr {$sf_d2_y + 1.8}] $d2_right [expr {$unit_y + 1.0}]

# Run the vdd_core bar from Rd0's riser under the switches, and the vss bar below it to the trunk
rect metal2 [expr {$rd_x + 0.1}] [lindex $supply_bar 0] $inverter_end [lindex $supply_bar 1]
stack [expr {$rd_x + 0.1}] [lindex $supply_bar 0] [expr {$rd_x2 - 0.1}] [lindex $supply_bar 1] metal2 metal4
rect metal2 [expr {$unit_x0 - 0.7}] [lindex $ground_bar 0] $v2 [lindex $ground_bar 1]
stack $v1 [expr {[lindex $ground_bar 0] - 1.6}] $v2 [lindex $ground_bar 1] metal2 metal5

# Draw the switches' n-well with an n-tap strip along its top, tied to the vdd_core bar
set well_left [expr {$unit_x0 - 1.7}]
rect nwell $well_left [expr {$unit_top + 5.9}] $inverter_end [expr {$tap_y + 0.8}]
rect nsd [expr {$well_left + 0.3}] $tap_y [expr {$inverter_end - 0.3}] [expr {$tap_y + 0.5}]
rect locali [expr {$well_left + 0.3}] [expr {$tap_y + 0.085}] [expr {$inverter_end - 0.3}] [expr {$tap_y + 0.415}]
rect nsc [expr {$well_left + 0.9}] [expr {$tap_y + 0.165}] [expr {$inverter_end - 0.9}] [expr {$tap_y + 0.335}]
set tie_x [expr {$well_left + 0.6}]
rect mcon [expr {$tie_x - 0.085}] [expr {$tap_y + 0.165}] [expr {$tie_x + 0.085}] [expr {$tap_y + 0.335}]
rect metal1 [expr {$tie_x - 0.16}] [expr {$tap_y + 0.09}] [expr {$tie_x + 0.16}] [expr {$tap_y + 0.41}]
rect via1 [expr {$tie_x - 0.13}] [expr {$tap_y + 0.12}] [expr {$tie_x + 0.13}] [expr {$tap_y + 0.38}]
rect metal2 [expr {$tie_x - 0.16}] [lindex $supply_bar 0] [expr {$tie_x + 0.16}] [expr {$tap_y + 0.41}]

# Place an inverter for each bit right of the row, its diode below it
# The pfet shares the switches' well and the nfet sits below the two bars. One poly line
# carries the gate from the nfet's lower pad, where the diode and the line from the pin land.
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$inverter_x0 + $bit * $inverter_pitch}]
    set nfet_y [expr {$unit_top + 2.64}]
    device inv_n$bit [expr {$x - 0.365}] $nfet_y nfet_01v8 w 0.42 l 0.15 guard 0 topc 0
    device inv_p$bit [expr {$x - 0.545}] [expr {$switch_y - 0.73}] pfet_01v8 w 0.84 l 0.15 guard 0 topc 0 botc 0
    rect poly [expr {$x - 0.075}] [expr {$nfet_y + 0.9}] [expr {$x + 0.075}] [expr {$switch_y - 0.5}]

    rect metal1 [expr {$x - 0.35}] [expr {$nfet_y + 0.44}] [expr {$x - 0.09}] [expr {$nfet_y + 0.86}]
    rect via1 [expr {$x - 0.35}] [expr {$nfet_y + 0.49}] [expr {$x - 0.09}] [expr {$nfet_y + 0.81}]
    rect metal2 [expr {$x - 0.35}] [expr {$nfet_y + 0.44}] [expr {$x - 0.09}] [lindex $ground_bar 1]
    rect via1 [expr {$x - 0.35}] [expr {$switch_y - 0.37}] [expr {$x - 0.09}] [expr {$switch_y + 0.05}]
    rect metal2 [expr {$x - 0.35}] [expr {[lindex $supply_bar 0] + 0.4}] [expr {$x - 0.09}] [expr {$switch_y + 0.1}]

    rect metal1 [expr {$x + 0.105}] [expr {$nfet_y + 0.44}] [expr {$x + 0.335}] [expr {$switch_y - 0.3}]
    rect metal1 [expr {$x + 0.09}] [expr {$switch_y + 0.3}] [expr {$x + 0.35}] [expr {$bus_y($bit) + 0.23}]
    rect via1 [expr {$x + 0.09}] [expr {$bus_y($bit) - 0.13}] [expr {$x + 0.35}] [expr {$bus_y($bit) + 0.13}]
    rect metal2 [expr {$unit_x0 + 0.4}] [expr {$bus_y($bit) - 0.2}] [expr {$x + 0.5}] [expr {$bus_y($bit) + 0.2}]
    box [um [expr {$unit_x0 + 0.6}]] [um $bus_y($bit)] [um [expr {$unit_x0 + 0.6}]] [um $bus_y($bit)]
    label load_on_b$bit c metal2

    set diode_y [expr {$unit_top + 1.5}]
    device ant_ltrim$bit [expr {$x - 0.915}] [expr {$diode_y - 0.915}] diode_pw2nd_05v5 w 0.45 l 0.45
    rect metal1 [expr {$x - 0.145}] [expr {$diode_y - 0.1}] [expr {$x + 0.145}] [expr {$nfet_y + 0.28}]
    rect via1 [expr {$x - 0.13}] [expr {$diode_y - 0.13}] [expr {$x + 0.13}] [expr {$diode_y + 0.13}]
}

# Take the load trim inputs up from pins at the bottom edge to the diodes
# The lines pass under the vg2 and vsf wires on met1. Each turns left at its own height, the
# leftmost lowest, so no two lines cross.
for {set bit 0} {$bit < 5} {incr bit} {
    set l1 [expr {74.8 + 1.2 * $bit}]
    set l2 [expr {$l1 + 0.5}]
    set turn [expr {$unit_y + 3.0 + 0.8 * $bit}]
    set x [expr {$inverter_x0 + $bit * $inverter_pitch}]
    rect metal2 $l1 0 $l2 [expr {$core_vg2_y - 0.8}]
    rect via1 $l1 [expr {$core_vg2_y - 1.2}] $l2 [expr {$core_vg2_y - 0.8}]
    rect metal1 $l1 [expr {$core_vg2_y - 1.25}] $l2 [expr {$sf_vsf_y + 1.15}]
    rect via1 $l1 [expr {$sf_vsf_y + 0.7}] $l2 [expr {$sf_vsf_y + 1.1}]
    rect metal2 $l1 [expr {$sf_vsf_y + 0.7}] $l2 [expr {$turn + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$turn - 0.25}] $l2 [expr {$turn + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$turn - 0.25}] [expr {$x + 0.25}] [expr {$unit_top + 1.63}]
    pin ltrim$bit metal2 $l1 0 $l2 1.0
}

select top cell
puts "lna_macro: box [box values]"
gds write lna_macro
puts "lna_macro: wrote lna_macro.gds"

# Write the LEF abstract, every pin on its own metal and obstruction over the rest
# With -hide, Magic blocks each layer only over the box of that layer's own metal, which left
# met5 open over Cin and met4 and met5 open over the bias. Obstruction squares at the two
# right-hand corners, clear of all metal and painted after the GDS is written, stretch every
# layer's box to the whole macro. The kit locks the obstruction types, so they are unlocked first.
lassign [box values] x1 y1 x2 y2
tech unlock obsli,obsm1,obsm2,obsm3,obsm4,obsm5
foreach y [list $y1 [expr {$y2 - 0.2}]] {
    box [um [expr {$x2 - 0.2}]] [um $y] [um $x2] [um [expr {$y + 0.2}]]
    paint obsli,obsm1,obsm2,obsm3,obsm4,obsm5
}
lef write lna_macro -hide
puts "lna_macro: wrote lna_macro.lef"

} problem]} {
    puts "lna_macro: failed: $problem"
}
quit -noprompt
