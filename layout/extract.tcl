# pulse_core merged extraction

set out [file normalize [expr {[info exists env(PEX_OUT)] ? $env(PEX_OUT) : "build/pex/pulse_core.spice"}]]
set layout_dir [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
file mkdir [file dirname $out]
cd [file dirname $out]
addpath $layout_dir
load pulse_core

# flatten first, so that the rows of one device, each its own cell, merge too
select top cell
flatten pulse_core_flat
load pulse_core_flat

# extract capacitance only, beside the netlist
extract do local
extract no resistance
extract all

# write one flat subcircuit with parallel fingers merged
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $out
quit -noprompt
