# SCARF core extraction

# Run from build/layout, next to the GDS that scarf_core.tcl wrote
drc off
gds readonly true
gds read scarf_core.gds
load scarf_core

# outline of every device cell, which names the devices inside it
set outlines [open scarf_core_cells.txt w]
foreach use [cellname list childinst scarf_core] {
    select cell $use
    puts $outlines "$use [box values]"
}
close $outlines

select top cell
flatten scarf_core_flat
load scarf_core_flat
select top cell

# capacitance only, to substrate and between nets
extract no resistance
extract all

# parallel fingers merged, then every finger for its junction areas
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice merge aggressive
ext2spice -o scarf_core_merged.spice
ext2spice merge none
ext2spice -o scarf_core_fingers.spice
quit -noprompt
