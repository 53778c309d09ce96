# LNA bias layout

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Contacts from li up to m4, padded on every metal below the last
set contacts {li {mcon 0.17 m1} m1 {via1 0.26 m2} m2 {via2 0.28 m3} m3 {via3 0.32 m4}}
set pads {m1 0.32 m2 0.41 m3 0.5}

proc stack {x y from to} {
    set layer $from
    while {$layer ne $to} {
        if {[dict exists $::pads $layer]} {
            set pad [dict get $::pads $layer]
            patch $layer $x $y $pad $pad
        }
        lassign [dict get $::contacts $layer] cut size upper
        patch $cut $x $y $size $size
        set layer $upper
    }
}

# Array of cuts, columns by rows, at Magic's cut pitch
set cut_pitch {via1 {0.26 0.32} via2 {0.28 0.4} via3 {0.32 0.4}}

proc cut_array {cut x y columns rows} {
    lassign [dict get $::cut_pitch $cut] size pitch
    set width [expr {$size + ($columns - 1) * $pitch}]
    set height [expr {$size + ($rows - 1) * $pitch}]
    patch $cut $x $y $width $height
    return [list $width $height]
}

# Worst-corner current of the mirror's stubs in mA, and the average limit a cut at
# Tj = 90 C from the kit's technology LEF
set stub_current {vdd 1.87 vg1 1.50}
set cut_limit {via2 0.48 via3 0.48}

# Two columns of cuts, enough rows for half again the current
# The margin covers the trim's reach and the replica's mismatch.
proc stub_rows {net cut} {
    set cuts [expr {1.5 * [dict get $::stub_current $net] / [dict get $::cut_limit $cut]}]
    return [expr {int(ceil($cuts / 2.0))}]
}

# Via1 on a horizontal strip, with the m1 widened to hold it
proc tie {x1 x2 y} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y - 0.13}] [expr {$x2 + 0.03}] [expr {$y + 0.13}]
    rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Via1 on an upright strip
proc drop {x y height} {
    patch m1 $x $y 0.26 [expr {$height + 0.06}]
    patch via1 $x $y 0.26 $height
}

# Generate each device once and place copies of it
proc device {kind args} {
    if {![info exists ::made([list $kind {*}$args])]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args
        set ::made([list $kind {*}$args]) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $::made([list $kind {*}$args])
}

proc place {cell x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Order an array from its centre, odd groups in the middle and pairs spread evenly
proc spread {groups} {
    set total 0
    foreach {name count} $groups {
        incr total $count
    }
    set inner {}
    set high [expr {$total / 2}]
    set low [expr {$high - 1}]
    if {$total % 2} {
        lappend inner $high
        incr high
    }
    while {$low >= 0} {
        lappend inner $high $low
        incr high
        incr low -1
    }
    set used 0
    foreach {name count} $groups {
        if {$count % 2} {
            set slot([lindex $inner $used]) $name
            incr used
        }
    }
    set pairs [expr {($total - $used) / 2}]
    set wanted {}
    set rank 0
    foreach {name count} $groups {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend wanted [list [expr {($k + 0.5) * $pairs / $half}] $rank $name]
        }
        incr rank
    }
    set index $used
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $wanted]] {
        set slot([lindex $inner $index]) [lindex $item 2]
        set slot([lindex $inner [expr {$index + 1}]]) [lindex $item 2]
        incr index 2
    }
    set order {}
    for {set position 0} {$position < $total} {incr position} {
        lappend order $slot($position)
    }
    return $order
}

# Channel of m3 tracks between the nfet band and the n-well
set nets {vss iref pd pd_b pmir pcas pcas_top vg2_base vg2_low vg2 vsf vg1 vdd}
set channel_y 35.5
foreach net $nets {
    set track($net) [expr {$channel_y + 1.5 * [lsearch $nets $net]}]
    set reach($net) 1.0
}
set bus_y {trim3 2.0 trim2 3.0 trim1 4.0 trim0 5.0 pd_b 6.0 pmir 7.0}

proc note {net x} {
    set ::reach($net) [expr {max($::reach($net), $x)}]
}

# Join a vertical m2 lane to its channel track
proc land {net x1 x2} {
    set y $::track($net)
    rect via2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    note $net $x2
}

# Take a gate line up to its channel track
proc gate_up {net x y} {
    set top $::track($net)
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$top + 0.25}]
    stack $x $top m1 m3
    note $net [expr {$x + 0.25}]
}

# Place a rotated transistor below the channel and take its strips and gate up to the tracks
proc fet {kind x y w l nf source drain gate} {
    place [device $kind w $w l $l nf $nf guard 0] $x $y 90
    set pitch [expr {$l + 0.29}]
    set overlap [expr {$kind eq "pfet_01v8" ? 0.32 : 0.275}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$y + ($nf / 2.0 - $j) * $pitch}]
    }
    if {$w >= 0.9} {
        set half [expr {min($w / 2.0 - 0.1, 1.3)}]
        set lanes [list [list [expr {$x - $half}] [expr {$x - 0.07}]] [list [expr {$x + 0.07}] [expr {$x + $half}]]]
        foreach net [list $source $drain] parity {0 1} box $lanes {
            lassign $box x1 x2
            set bottom $::track($net)
            for {set j $parity} {$j <= $nf} {incr j 2} {
                tie $x1 $x2 [lindex $strips $j]
                set bottom [expr {min($bottom, [lindex $strips $j])}]
            }
            rect m2 $x1 [expr {$bottom - 0.2}] $x2 [expr {$::track($net) + 0.25}]
            land $net $x1 $x2
        }
    } else {
        # Too short for two lanes, so the lower strip leaves downwards and round the left side
        lassign $strips upper lower
        tie [expr {$x - 0.135}] [expr {$x + 0.135}] $upper
        rect m2 [expr {$x - 0.165}] [expr {$upper - 0.13}] [expr {$x + 0.165}] [expr {$::track($source) + 0.25}]
        land $source [expr {$x - 0.165}] [expr {$x + 0.165}]
        tie [expr {$x - 0.135}] [expr {$x + 0.135}] $lower
        rect m2 [expr {$x - 0.165}] [expr {$y - 1.165}] [expr {$x + 0.165}] [expr {$lower + 0.13}]
        rect m2 [expr {$x - 1.565}] [expr {$y - 1.165}] [expr {$x + 0.165}] [expr {$y - 0.835}]
        rect m2 [expr {$x - 1.565}] [expr {$y - 1.165}] [expr {$x - 1.235}] [expr {$::track($drain) + 0.25}]
        land $drain [expr {$x - 1.565}] [expr {$x - 1.235}]
    }
    set reach [expr {$nf / 2.0 * $pitch}]
    gate_up $gate [expr {$x + $w / 2.0 + $overlap}] [expr {$y - $reach}]
    # The unused gate pad of a short device is below the m1 area limit
    if {$l < 0.3} {
        patch m1 [expr {$x - $w / 2.0 - $overlap}] $y 0.23 0.4
    }
}

# Place single devices left to right from a cursor, each at least least_half wide on its left
proc fet_row {kind cursor least_half devices} {
    foreach {w l source drain gate} $devices {
        set x [expr {$cursor + max($w / 2.0, $least_half) + 0.8}]
        fet $kind $x $::unit_y $w $l 1 $source $drain $gate
        set cursor [expr {$x + $w / 2.0 + 1.3}]
    }
    return $cursor
}

# Place an upright resistor and take its ends to their tracks, side by side when split
proc resistor {x y l top bottom {split 0}} {
    place [device res_high_po_1p41 w 1.41 l $l guard 0] $x $y
    set end [expr {$l / 2.0 + 0.9975}]
    foreach net [list $top $bottom] pad [list [expr {$y + $end}] [expr {$y - $end}]] side {1 -1} {
        set x1 [expr {$split ? $x + $side * 0.1 : $x - 0.3}]
        set x2 [expr {$split ? $x + $side * 0.6 : $x + 0.3}]
        set toward [expr {$::track($net) > $pad ? 1 : -1}]
        rect via1 $x1 [expr {$pad - 0.7}] $x2 [expr {$pad + 0.7}]
        rect m2 $x1 [expr {$pad - $toward * 0.75}] $x2 [expr {$::track($net) + $toward * 0.25}]
        land $net $x1 $x2
    }
}

# Tap strip of 0.5 um, contacted to li
proc tap_strip {type x1 y x2} {
    rect [dict get {p psd n nsd} $type] $x1 $y $x2 [expr {$y + 0.5}]
    rect li $x1 [expr {$y + 0.085}] $x2 [expr {$y + 0.415}]
    rect [dict get {p psc n nsc} $type] [expr {$x1 + 0.6}] [expr {$y + 0.165}] [expr {$x2 - 0.6}] [expr {$y + 0.335}]
}

# Tap ring of 0.5 um, contacted to li
proc tap_ring {type x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $type]
    set contact [dict get {p psc n nsc} $type]
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
                      [list $x1 $y1 [expr {$x1 + 0.5}] $y2] [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        if {$c - $a > $d - $b} {
            rect li $a [expr {$b + 0.085}] $c [expr {$d - 0.085}]
            rect $contact [expr {$a + 0.6}] [expr {$b + 0.165}] [expr {$c - 0.6}] [expr {$d - 0.165}]
        } else {
            rect li [expr {$a + 0.085}] $b [expr {$c - 0.085}] $d
            rect $contact [expr {$a + 0.165}] [expr {$b + 0.6}] [expr {$c - 0.165}] [expr {$d - 0.6}]
        }
    }
}

if {[catch {

drc off
if {[file exists lna_bias.mag]} {
    error "a stale lna_bias.mag lies in [pwd]"
}
load lna_bias
puts "lna_bias: placing the reference and DAC array"

# Reference and DAC array, dummies at both ends
set unit_y 22.0
set switch_y 9.5
set slot_x 49.5
set order [concat dummy [spread {b0 1 ref 25 fix 25 b1 2 b2 4 b3 8}] dummy]
set gates {fix pd_b b0 trim0 b1 trim1 b2 trim2 b3 trim3}
foreach group $order {
    set x $slot_x
    set fingers [expr {$group eq "ref" ? 5 : 4}]
    place [device nfet_01v8 w 1 l 4 nf $fingers guard 0] $x $unit_y 90
    set sources {}
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set strip [expr {$unit_y + ($fingers / 2.0 - $j) * 4.29}]
        if {$j % 2} {
            lappend drains $strip
            tie [expr {$x + 0.07}] [expr {$x + 0.4}] $strip
        } else {
            lappend sources $strip
            tie [expr {$x - 0.4}] [expr {$x - 0.07}] $strip
        }
    }
    set bottom [expr {[tcl::mathfunc::min {*}$sources] - 0.2}]
    rect m2 [expr {$x - 0.4}] $bottom [expr {$x - 0.07}] [expr {$track(vss) + 0.25}]
    land vss [expr {$x - 0.4}] [expr {$x - 0.07}]
    set gate_net [expr {$group eq "dummy" ? "vss" : "iref"}]
    gate_up $gate_net [expr {$x + 0.775}] [expr {$unit_y - $fingers / 2.0 * 4.29}]

    if {$group in {ref dummy}} {
        set bottom [expr {[tcl::mathfunc::min {*}$drains] - 0.2}]
        rect m2 [expr {$x + 0.07}] $bottom [expr {$x + 0.4}] [expr {$track($gate_net) + 0.25}]
        land $gate_net [expr {$x + 0.07}] [expr {$x + 0.4}]
    } else {
        # Series switch below the unit, its gate taken down to the code bus
        place [device nfet_01v8 w 1 l 0.15 nf 1 guard 0] $x $switch_y 90
        set top [expr {[tcl::mathfunc::max {*}$drains] + 0.2}]
        rect m2 [expr {$x + 0.07}] [expr {$switch_y + 0.06}] [expr {$x + 0.4}] $top
        tie [expr {$x + 0.07}] [expr {$x + 0.4}] [expr {$switch_y + 0.22}]
        tie [expr {$x - 0.4}] [expr {$x - 0.07}] [expr {$switch_y - 0.22}]
        patch m1 [expr {$x - 0.775}] $switch_y 0.23 0.4
        set pmir_y [dict get $bus_y pmir]
        rect m2 [expr {$x - 0.4}] [expr {$pmir_y - 0.2}] [expr {$x - 0.07}] [expr {$switch_y - 0.06}]
        rect via2 [expr {$x - 0.4}] [expr {$pmir_y - 0.14}] [expr {$x - 0.07}] [expr {$pmir_y + 0.14}]
        set code_y [dict get $bus_y [dict get $gates $group]]
        rect m1 [expr {$x + 0.66}] [expr {$code_y - 0.2}] [expr {$x + 0.89}] $switch_y
        stack [expr {$x + 0.775}] $code_y m1 m3
        set bus_end([dict get $gates $group]) [expr {$x + 1.0}]
        set bus_end(pmir) [expr {$x + 1.0}]
    }
    set slot_x [expr {$slot_x + 2.5}]
}

# Antenna diode beside the last switch of each code line
# A code line's met3 bus, with the macro's hop from the channel, is hundreds of times the area
# of the few switch gates it drives. The diode sits in the free column right of the switch,
# where only met1 code lines cross, and the bus is drawn on to its stack.
foreach net {trim0 trim1 trim2 trim3} {
    set x [expr {$bus_end($net) + 1.05}]
    set y [dict get $bus_y $net]
    place [device diode_pw2nd_05v5 w 0.45 l 0.45] $x $y
    stack $x $y m1 m3
    set bus_end($net) [expr {$x + 0.3}]
}

# Code buses, with pd_b and pmir handed up to the channel on m4
set stub_x [expr {$slot_x + 0.5}]
foreach {net y} $bus_y {
    if {$net in {pd_b pmir}} {
        rect m4 [expr {$stub_x - 0.2}] [expr {$y - 0.25}] [expr {$stub_x + 0.2}] [expr {$track($net) + 0.25}]
        patch via3 $stub_x $y 0.32 0.32
        patch via3 $stub_x $track($net) 0.32 0.32
        note $net [expr {$stub_x + 0.3}]
        set bus_end($net) [expr {$stub_x + 0.3}]
        set stub_x [expr {$stub_x + 1.3}]
    }
    rect m3 0 [expr {$y - 0.25}] $bus_end($net) [expr {$y + 0.25}]
    if {[string match trim* $net]} {
        box 0 [um [expr {$y - 0.25}]] [um 0.5] [um [expr {$y + 0.25}]]
        label $net FreeSans 0.3um 0 0 0 c m3
    }
}

puts "lna_bias: placing the cascode mirror"

# Cascode mirror, one finger of 20 um a cell, every output spread over the row
set finger_x 16.0
set cascode_y 68.0
set mirror_y 92.0
set mirror_order [spread {vg2 5 det 1 in 2 vsf 6 vg1 61}]
set cascode_order [spread {in 1 vsf 3 vg1 31}]
set mirror_drain {in src_in vg1 src_vg1 vsf src_vsf vg2 vg2 det vg2_low}
set cascode_drain {in pmir vg1 vg1 vsf vsf}
set mirror_tracks {vdd 8.5 src_vg1 5.3 src_in 2.1 src_vsf -1.1 vg2 -4.3 vg2_low -7.5}
set cascode_tracks {src_vg1 8.5 src_in 5.3 src_vsf 2.1 pmir -1.1 vg1 -4.3 vsf -7.5}
set last_x [expr {$finger_x + 3.0 * ([llength $mirror_order] - 1)}]

set mirror [device pfet_01v8 w 20 l 2 nf 1 guard 0]
set position 0
foreach group $mirror_order {
    set x [expr {$finger_x + 3.0 * $position}]
    place $mirror $x $mirror_y
    drop [expr {$x - 1.145}] [expr {$mirror_y + [dict get $mirror_tracks vdd]}] 1.8
    drop [expr {$x + 1.145}] [expr {$mirror_y + [dict get $mirror_tracks [dict get $mirror_drain $group]]}] 1.8
    incr position
}

set cascode_l 0.5
set cascode [device pfet_01v8 w 20 l $cascode_l nf 1 guard 0]
set cascode_pitch [expr {($last_x - $finger_x) / [llength $cascode_order]}]
set cascode_x {}
set position 0
foreach group $cascode_order {
    set x [expr {round(($finger_x + ($position + 0.5) * $cascode_pitch) * 20) / 20.0}]
    lappend cascode_x $x $group
    place $cascode $x $cascode_y
    set contact [expr {$cascode_l / 2.0 + 0.145}]
    drop [expr {$x - $contact}] [expr {$cascode_y + [dict get $cascode_tracks src_$group]}] 1.8
    drop [expr {$x + $contact}] [expr {$cascode_y + [dict get $cascode_tracks [dict get $cascode_drain $group]]}] 1.8
    incr position
}

# Row tracks and gate bars, the outputs taken down to the channel on m4 stubs
set stubs [list \
    pmir 12.0 [list m1 [expr {$mirror_y + 10.32}] m1 [expr {$mirror_y - 10.32}] m2 [expr {$cascode_y - 1.1}]] \
    pcas 10.7 [list m1 [expr {$cascode_y + 10.32}] m1 [expr {$cascode_y - 10.32}]] \
    vg1 9.4 [list m2 [expr {$cascode_y - 4.3}]] \
    vsf 8.1 [list m2 [expr {$cascode_y - 7.5}]] \
    vg2 6.8 [list m2 [expr {$mirror_y - 4.3}]] \
    vg2_low 5.5 [list m2 [expr {$mirror_y - 7.5}]] \
    vdd 4.2 [list m2 [expr {$mirror_y + 8.5}]]]
foreach {net x taps} $stubs {
    dict set stub_at $net $x
}
foreach {row tracks} [list $mirror_y $mirror_tracks $cascode_y $cascode_tracks] {
    foreach {net y} $tracks {
        set start [expr {[string match src_* $net] ? $finger_x - 1.5 : [dict get $stub_at $net] - 0.4}]
        rect m2 $start [expr {$row + $y - 1.0}] [expr {$last_x + 1.5}] [expr {$row + $y + 1.0}]
    }
}
foreach {row net} [list $mirror_y pmir $cascode_y pcas] {
    foreach y [list [expr {$row + 10.32}] [expr {$row - 10.32}]] {
        rect m1 [expr {[dict get $stub_at $net] - 0.3}] [expr {$y - 0.115}] [expr {$last_x + 1.0}] [expr {$y + 0.115}]
    }
}
foreach {net x taps} $stubs {
    set top $track($net)
    set half [expr {$net in {vg1 vdd} ? 0.4 : 0.2}]
    if {[dict exists $stub_current $net]} {
        # Stack arrays from the m2 track to m4 and from m4 to the channel, the tracks widened round them
        lassign $taps layer y
        set rows [expr {max([stub_rows $net via2], [stub_rows $net via3])}]
        cut_array via2 $x $y 2 $rows
        lassign [cut_array via3 $x $y 2 $rows] width height
        patch m3 $x $y [expr {$width + 0.2}] [expr {$height + 0.2}]
        cut_array via3 $x $track($net) 2 $rows
        patch m3 $x $track($net) [expr {$width + 0.2}] [expr {$height + 0.2}]
        set top [expr {max($top, $y)}]
        set overhang [expr {$height / 2.0 + 0.15}]
    } else {
        foreach {layer y} $taps {
            stack $x $y $layer m4
            set top [expr {max($top, $y)}]
        }
        patch via3 $x $track($net) 0.32 0.32
        set overhang 0.25
    }
    rect m4 [expr {$x - $half}] [expr {$track($net) - $overhang}] [expr {$x + $half}] [expr {$top + $overhang}]
    note $net [expr {$x + 0.4}]
}

# Join the mirror drains to the cascode sources on m3
set used {}
foreach {x group} $cascode_x {
    set nearest [expr {round(($x - $finger_x - 1.5) / 3.0)}]
    foreach step {0 1 -1 2 -2} {
        set gap [expr {$finger_x + 1.5 + 3.0 * ($nearest + $step)}]
        if {abs($gap - $x) >= 0.8 && $gap ni $used} {
            break
        }
    }
    lappend used $gap
    set upper [expr {$mirror_y + [dict get $mirror_tracks src_$group]}]
    set lower [expr {$cascode_y + [dict get $cascode_tracks src_$group]}]
    rect m3 [expr {$gap - 0.3}] [expr {$lower - 0.3}] [expr {$gap + 0.3}] [expr {$upper + 0.3}]
    patch via2 $gap $upper 0.28 0.28
    patch via2 $gap $lower 0.28 0.28
}

# N-well and its vdd ring, with a strip between the rows for the latch-up tap distance
set well_x1 [expr {$finger_x - 3.2}]
set well_x2 [expr {$last_x + 3.2}]
set well_y1 [expr {$cascode_y - 12.5}]
set well_y2 [expr {$mirror_y + 12.3}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
tap_ring n [expr {$well_x1 + 0.5}] [expr {$well_y1 + 0.5}] [expr {$well_x2 - 0.5}] [expr {$well_y2 - 0.5}]
tap_strip n [expr {$well_x1 + 0.5}] [expr {$cascode_y + 11.55}] [expr {$well_x2 - 0.5}]
stack [expr {$well_x1 + 0.75}] [expr {$mirror_y + 8.5}] li m2

puts "lna_bias: placing the devices beside the arrays"

# Current source for the cascode bias, hold-off and vg2 resistor left of the array
foreach x {4.5 11.5 18.5 25.5} {
    fet nfet_01v8 $x $unit_y 5 4 2 vss pcas iref
}
foreach x {32.5 39.5} {
    fet nfet_01v8 $x $unit_y 5 0.15 1 vss vg1 vg2_low
}

resistor 45.0 $unit_y 16 vg2 vg2_base 1

# Power-down switches, diodes and vg2 detector right of the array
set cursor [fet_row nfet_01v8 [expr {$stub_x + 1.0}] 1.2 {
    4 0.15 vss iref pd
    0.5 0.15 vss pd_b pd
    2 0.15 vss vsf vsf
    10 0.15 vss vg2_base vg2_base
    10 0.15 vss vg2_base vg2_base
    2 0.15 vss vg2 pd
    2 0.15 vss vg1 pd
    2 0.15 vss vsf pd
    2.1 0.5 vss vg2_low vg2
}]

# Power-down pfets and the cascode replica in a well of their own
set well_left [expr {$cursor + 0.5}]
set cursor [fet_row pfet_01v8 [expr {$well_left + 2.0}] 0 {
    8 0.5 pcas_top pcas pcas
    2 0.15 vdd pmir pd_b
    2 0.15 vdd pcas pd_b
    1 0.15 vdd vg2_low pd_b
    1 0.15 vdd pd_b pd
}]
set well_right [expr {$cursor + 1.0}]
rect nwell $well_left [expr {$unit_y - 4.0}] $well_right [expr {$unit_y + 4.0}]
tap_ring n [expr {$well_left + 0.5}] [expr {$unit_y - 3.5}] [expr {$well_right - 0.5}] [expr {$unit_y + 3.5}]
set tie_x [expr {$well_left + 0.75}]
stack $tie_x [expr {$unit_y + 2.5}] li m2
rect m2 [expr {$tie_x - 0.165}] [expr {$unit_y + 2.3}] [expr {$tie_x + 0.165}] [expr {$track(vdd) + 0.25}]
land vdd [expr {$tie_x - 0.165}] [expr {$tie_x + 0.165}]

# Cascode bias resistor, upright at the right edge
set rx_x [expr {$well_right + 2.5}]
resistor $rx_x 38.2 66.73 vdd pcas_top

puts "lna_bias: drawing the channel, guard ring and ports"

# Guard ring on vss round the whole block
set width [expr {$rx_x + 2.5}]
set height [expr {$well_y2 + 1.5}]
tap_ring p 0 0 $width $height
# Substrate taps above and below the array keep every nfet within the latch-up distance
foreach y [list [expr {$switch_y + 0.75}] [expr {$unit_y + 11.4}]] {
    tap_strip p 0 $y [expr {$rx_x - 2.0}]
}
foreach x [list 0.25 [expr {$width - 0.25}]] {
    stack $x $track(vss) li m3
    note vss $x
}

# Channel tracks, ports at the left edge
foreach net $nets {
    set y $track($net)
    rect m3 0 [expr {$y - 0.3}] [expr {$reach($net) + 0.3}] [expr {$y + 0.3}]
    if {$net in {vss iref pd vg1 vg2 vsf vdd}} {
        box 0 [um [expr {$y - 0.3}]] [um 0.5] [um [expr {$y + 0.3}]]
        label $net FreeSans 0.3um 0 0 0 c m3
    }
}

select top cell
puts "lna_bias: [llength [cellname list children lna_bias]] device cells, box [box values]"
gds write lna_bias

} problem]} {
    puts "lna_bias: $problem"
}
quit -noprompt
