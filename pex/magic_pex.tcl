# pex/magic_pex.tcl - Magic parasitic extraction of one cell for simulation:
#   magic ... pex/magic_pex.tcl DIR CELL OUT MODE CTHRESH     (MODE c | rc; CTHRESH fF, pex/run.tcl
#   passes the spec's extraction cthresh_fF)
# reads DIR/CELL.mag (the layout generator's output), flattens it into a scratch cell, extracts
# devices with parasitic C to substrate and between nets (cthresh CTHRESH) and, with MODE rc, the
# wires' resistance (extresist); writes OUT/CELL.pex.raw.spice (ngspice format, one flat
# subckt named CELL). pex/run.tcl then puts its ports into the schematic's pin order.
lassign [lrange $argv end-4 end] dir c out mode cthresh
cd $dir
addpath $dir
load $c
# flat copy: the hierarchical extraction leaves coupling between subcells unresolved and
# extresist needs a flat cell (toolnotes)
file mkdir $out/work_$c
cd $out/work_$c
set flat ${c}_pexflat
flatten $flat
load $flat
select top cell
extract style ngspice()
extract path .
extract do capacitance
extract do coupling
if {$mode eq "rc"} { extract do resistance } else { extract no resistance }
extract all
if {$mode eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
ext2spice format ngspice
ext2spice cthresh $cthresh
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
if {$mode eq "rc"} { ext2spice extresist on }
ext2spice -o $out/$c.pex.raw.spice
puts "magic-pex: $c done"
quit -noprompt
