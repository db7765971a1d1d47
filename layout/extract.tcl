# maytap_int1 extraction for simulation
crashbackups stop
gds read ../layout/maytap_int1.gds

# flatten first, so that no subcell boundary splits a device or a coupling
load maytap_int1
select top cell
flatten maytap_int1_flat
load maytap_int1_flat
cellname delete maytap_int1
cellname rename maytap_int1_flat maytap_int1

# capacitance only, every coupling kept
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o maytap_int1_flat.spice
quit -noprompt
