# gds with the rppd blocking layer, and a netlist for simulation with parallel fingers merged

proc write_views {cell ports blocks} {
    gds write build/layout/$cell.gds

    # Magic leaves the EXTBlock layer (111/0) out of its rppd cells, so klayout adds one box over each resistor.
    set script [open build/layout/extblock.py w]
    puts $script {import pya
layout = pya.Layout()
layout.read(gds)
layer = layout.layer(111, 0)
for box in boxes.split(","):
    layout.top_cell().shapes(layer).insert(pya.DBox(*map(float, box.split())))
layout.write(gds)}
    close $script
    exec klayout -b -r build/layout/extblock.py -rd gds=build/layout/$cell.gds -rd boxes=[join $blocks ,]

    # Magic writes one transistor a finger, so parallel fingers are merged back into one device each
    flatten -nolabels ${cell}_flat
    load ${cell}_flat
    pins
    cd build/layout
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $cell.spice
    foreach file [glob *.ext] {file delete $file}
    set netlist [open $cell.spice]
    set lines [split [string map [list ${cell}_flat $cell] [read $netlist]] "\n"]
    close $netlist

    # Magic gives every rppd body a node of its own that only capacitors touch, which makes the operating
    # point singular, so the capacitors of such nodes are dropped (about 3 fF a resistor).
    set connected $ports
    foreach line $lines {
        if {[string match X* $line]} {lappend connected {*}[lrange $line 1 4]}
    }
    set netlist [open $cell.spice w]
    foreach line $lines {
        if {[string match C* $line] && ([lindex $line 1] ni $connected || [lindex $line 2] ni $connected)} {continue}
        puts $netlist $line
    }
    close $netlist
    cd ../..
}
