# A drawn cell extracted for simulation: signoff's own Magic settings, on a flattened copy, with
# parallel devices merged. Run from build/layout with CELL set: reads CELL.gds, writes CELL_flat.spice.
set cell $env(CELL)
crashbackups stop
drc off
gds read $cell.gds
load $cell
# Extracted as drawn in subcells, the core pair's n-well loses its 19 pF to the substrate; flat, it keeps it.
flatten ${cell}_flat
load ${cell}_flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# parallel fingers and dummies become one device each, with M=
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o ${cell}_flat.spice
quit -noprompt
