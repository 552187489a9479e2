# Tap trunk extraction for the estimates in coupe_dll.spice
# Run from an empty folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc trunk_bus.tcl

# draw eight taps between two vss shields and extract capacitance only
proc bus {space width length} {
    load bus_[string map {. p} $space] -force
    select top cell
    for {set i 0} {$i < 10} {incr i} {
        set y [expr {$i * ($space + $width)}]
        box 0um ${y}um ${length}um [expr {$y + $width}]um
        paint metal2
        if {$i == 0 || $i == 9} {
            label vss_$i north metal2
        } else {
            label tap$i north metal2
        }
    }
    select top cell
    extract all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o bus_[string map {. p} $space].spice
}

bus 3.0 0.3 300
bus 1.5 0.3 300
bus 0.14 0.14 300
quit -noprompt
