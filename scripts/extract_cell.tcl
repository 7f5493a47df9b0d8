# Capacitance-only extraction of one drawn cell from its GDS, with Magic.
# The cell's name comes from the environment (CELL); the netlist goes to build/pex/CELL.spice.
crashbackups stop
set cell $::env(CELL)
gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
expand

file mkdir build/pex
cd build/pex
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
