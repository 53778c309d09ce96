# Antenna check of a drawn cell

if {[catch {

drc off
if {[tech name] ne "sky130A"} {
    error "Magic runs with technology [tech name], not sky130A"
}
set cell $env(ANTENNA_CELL)
set gds $env(ANTENNA_GDS)
if {![file exists $gds]} {
    error "$gds is missing"
}

# Refuse a folder with .ext files in it
# Extraction writes one for every cell of the hierarchy into the current folder, and
# antennacheck would read a stale one as readily as its own.
if {[llength [glob -nocomplain *.ext]] > 0} {
    error "[pwd] holds .ext files of an earlier run"
}

# Read the cell and its kit devices
puts "antenna: reading $gds"
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    error "$gds holds no cell $cell"
}
load $cell
select top cell

# Extract connectivity and devices only
puts "antenna: extracting $cell"
extract no all
extract all
puts "antenna: extraction left [feedback count] feedback areas"
feedback clear

# Count the device records of the whole hierarchy
# A GDS read under the wrong technology gives no devices, and so no gates to fail.
set devices 0
foreach name [glob -nocomplain *.ext] {
    set file [open $name]
    foreach line [split [read $file] "\n"] {
        if {[string match "device *" $line]} {
            incr devices
        }
    }
    close $file
}
puts "antenna: $devices device records extracted"
if {$devices == 0} {
    error "no devices were extracted from $cell"
}

# Check every gate net
# Magic writes one debug record for each violation to the error stream, after the
# extraction's warning total, so a marker parts the two.
puts "antenna: checking $cell"
puts stderr "antenna: records of $cell"
antennacheck debug
antennacheck
puts "antenna: units [cif scale out] um"
puts "antenna: feedback areas [feedback count]"
puts "antenna: $cell checked"

} problem]} {
    puts "antenna: failed: $problem"
    exit 1
}
quit -noprompt
