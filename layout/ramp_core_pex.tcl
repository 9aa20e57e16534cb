# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ramp_core_pex.tcl
# the flat extraction with parallel fingers and units merged, which every deck simulates; capacitance only
cd build/layout
gds read ramp_core.gds
load ramp_core
flatten ramp_core_flat
load ramp_core_flat
select top cell

extract do local
extract no resistance
extract all

# merged devices keep the whole circuit near the schematic's device count, which sets the simulation time
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o ramp_core_flat.spice
quit -noprompt
