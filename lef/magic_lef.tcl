# lef/magic_lef.tcl - Magic LEF abstract of one laid-out cell:
#   magic ... lef/magic_lef.tcl DIR CELL SPEC  -> DIR/../lef/CELL.lef is written by lef/run.tcl's
# choice of SPEC: a Tcl file with  set out FILE; set pins {name dir ...}; set bbox {x0 y0 x1 y1}
# (pins and directions from xschem/cells.tcl, bbox of the GDS in um). Ports keep their layout
# geometry; class and use are set here from the pin list (the saved .mag is not touched):
# in/out/io -> input/output/bidirectional, vdd -> power, vss -> ground. FIXED_BBOX makes the
# macro SIZE the GDS extent (Magic's own bbox leaves out layers its GDS output grows, e.g.
# ThickGateOx and NWell around the hv devices). -hide -pinonly: an abstract, pins = the pin
# shapes, everything else one obstruction per layer.
lassign [lrange $argv end-2 end] dir c spec
source $spec
cd $dir
load $c
select top cell
set missing {}
foreach {p d} $pins {
    if {[catch {port $p index} idx] || $idx eq "" || $idx < 0} { lappend missing $p; continue }
    port $p class [dict get {in input out output io bidirectional} $d]
    port $p use [expr {$p eq "vdd" ? "power" : ($p eq "vss" ? "ground" : "signal")}]
}
if {[llength $missing]} {
    puts "magic-lef: $c: no port for pin(s) $missing"
    quit -noprompt
}
lassign $bbox x0 y0 x1 y1
box ${x0}um ${y0}um ${x1}um ${y1}um
units internal
property FIXED_BBOX [box values]
lef write $out -hide -pinonly
puts "magic-lef: $c done"
quit -noprompt
