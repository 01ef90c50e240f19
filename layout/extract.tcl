# VGA pair extraction for simulation

# Magic writes its .ext files into the working folder, which the Makefile sets to build/pex.
crashbackups stop
drc off

# flatten the drawn cell under the schematic's name
gds read ../gds/vga_pair.gds
load vga_pair
cellname rename vga_pair vga_pair_drawn
select top cell
expand
flatten vga_pair
load vga_pair
select top cell

# number the ports in the schematic's order
port makeall
set index 1
foreach name {in_p in_n a_p a_n b_p b_n wa3 wa2 wa1 wa0 wb3 wb2 wb1 wb0 idac rf_en gate_bias vdd vss} {
    findlabel $name
    port index $index
    incr index
}

# Merge the fingers of each device, which Magic extracts one by one. The chain's
# transients run about five times slower on 1217 finger devices than on these 355.
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract no resistance
extract do aliases
extract all
ext2spice -o vga_pair.spice
quit -noprompt
