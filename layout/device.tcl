# Device cell writer

# draw one device into its own cell and write it as GDS into the folder $out
proc device {name kind params} {
    global out
    file mkdir $out
    load $name
    box 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    select top cell
    gds write $out/$name.gds
    puts "wrote $out/$name.gds"
}
