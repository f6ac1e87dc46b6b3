# tank_core's extracted netlist for simulation: Magic in batch, from the GDS that layout/tank_core.tcl writes.
# Every finger comes out as its own device; lovat/reduce_extracted.py then joins parallel devices (the kit's
# generators draw the pair as 192 fingers, and ngspice ran the whole VCO about seven times slower on them).
# Magic's own merge is not used: it gives the merged device the fingers' summed diffusion area and M= as well,
# which multiplies that area again. Coupling capacitance is written down to 0 fF; wire resistance is not extracted.
crashbackups stop
drc off
cd build/layout
gds read tank_core.gds
load tank_core
select top cell
expand

# ports in the schematic's order, from their labels on metal
set index 1
foreach name {OUTP OUTN IBIAS NBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 VDD VSS} {
    findlabel $name
    select area label
    port make $index
    incr index
}

extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o tank_core.fingers.spice
quit -noprompt
