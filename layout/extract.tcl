# Extraction for simulation

# Magic writes its .ext files into the working folder, which the Makefile sets to build/pex.
# The cell comes from the environment (CELL), and its ports take the order of its schematic.
# INNER names the labels of inner nets that benches probe, which must not become ports.
crashbackups stop
drc off
set cell $env(CELL)

# read the port order from the schematic's .subckt line
set ports {}
set schematic [open ../../spice/$cell.sp]
foreach line [split [read $schematic] "\n"] {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
        set ports [regexp -all -inline {\S+} $rest]
    }
}
close $schematic
if {[llength $ports] == 0} {
    puts "extract: no .subckt $cell line in spice/$cell.sp"
    quit -noprompt
}

# flatten the drawn cell under the schematic's name
gds read ../gds/$cell.gds
load $cell
cellname rename $cell ${cell}_drawn
select top cell
expand
flatten $cell
load $cell
select top cell

# number the ports in the schematic's order
port makeall
set index 1
foreach name $ports {
    findlabel $name
    port index $index
    incr index
}

# drop the ports that port makeall gave to inner labels
if {[info exists env(INNER)]} {
    foreach name $env(INNER) {
        findlabel $name
        port remove
    }
}

# Merge the fingers of each device, which Magic extracts one by one. The chain's
# transients run about five times slower on 1217 finger devices of the VGA pair than on
# its 355 merged devices.
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.spice
quit -noprompt
