drc off
crashbackups stop
set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
cd build/layout
extract do local
extract no resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_magic.spice
quit -noprompt
