# Capacitance-only extraction of one drawn cell, flat, for the merged netlist
# Run in a scratch folder beside the cell's GDS, with the cell's name in the environment variable CELL

set cell $env(CELL)
crashbackups stop
drc off
gds read $cell.gds
load $cell
select top cell
expand

# FLATTEN
flatten ${cell}_flat
load ${cell}_flat
select top cell

# EXTRACT
extract do local
extract no resistance
extract do aliases
extract all

# NETLIST
# Every coupling capacitance is kept, however small
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.flat.spice
puts "EXTRACTED $cell"
quit -noprompt
