set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]

# Parallel fingers merge into one device with M, which cuts the converter's
# device count by a fifth and leaves the currents unchanged.
crashbackups stop
drc off
cd $build
gds read sigdac_array.gds
load sigdac_array
flatten sigdac_flat
load sigdac_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o sigdac_array.magic.spice
quit -noprompt
