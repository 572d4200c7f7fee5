#------------------------------------------------------------------------------
# lef.tcl   LEF abstract of the drawn rail clamp
#------------------------------------------------------------------------------
# The abstract is taken from the built GDS and never from the drawing script,
# so it follows any redraw without a coordinate of its own.

set cell hubshunt

# Pins of the macro and their use, as in the schematic's subcircuit
set pins {
    VDD  power
    VSS  ground
}

if {[info exists env(HUBSHUNT_LAYOUT_DIR)]} {
    set out_dir $env(HUBSHUNT_LAYOUT_DIR)
} else {
    set out_dir build/layout
}

#------------------------------------------------------------------------------
# Drawn cell
#------------------------------------------------------------------------------
gds read [file join $out_dir $cell.gds]
load $cell
select top cell

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
proc port_names {} {
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
    }
    return [lsort -unique $names]
}

# The layout also makes ports of probed inner nets (gate). They are not pins
# of the macro, so their labels go back to plain text and their metal under
# the obstructions.
foreach name [port_names] {
    if {![dict exists $pins $name]} {
        port $name remove
    }
}

# Magic only warns about a port name it does not know, so the set is
# compared here and a missing rail stops the script before any LEF is written.
if {[port_names] ne [lsort [dict keys $pins]]} {
    error "$cell has ports [port_names], not [dict keys $pins]"
}

dict for {name use} $pins {
    port $name use   $use
    port $name class inout
}

#------------------------------------------------------------------------------
# Abstract
#------------------------------------------------------------------------------
property LEFclass BLOCK
lef write [file join $out_dir $cell.lef] -hide
quit -noprompt
