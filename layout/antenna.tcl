# Antenna check of a drawn cell

if {[catch {

drc off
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
