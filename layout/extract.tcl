# Baysonde core extracted for simulation: signoff's own Magic settings, on a flattened copy,
# with parallel devices merged. Run from build/layout: reads core.gds, writes core_flat.spice.
crashbackups stop
drc off
gds read core.gds
load core
# Extracted as drawn in subcells, the pair's n-well loses its 19 pF to the substrate; flat, it keeps it.
flatten core_flat
load core_flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# the 880 pair fingers and the dummies become four devices with M=
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o core_flat.spice
quit -noprompt
