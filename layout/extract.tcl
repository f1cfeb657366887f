# the same capacitance-only extraction as the sign-off's, of the flattened core
drc off
crashbackups stop
set root [pwd]
file mkdir build/pex
cd build/pex
gds read $root/build/layout/vco_core.gds
load vco_core
select top cell
flatten vco_flat
load vco_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o vco_flat.spice
quit -noprompt
