# lef/plant.tcl - planted LEF faults for lef/check.tcl (-expect fail): copies of LEFs that
# `make lef` wrote, each with one fault, into build/lef/faults/:
#   store_f_nopin.lef  pin we deleted
#   ota_f_layer.lef    pin out moved from Metal3 to Metal4 (same rectangle)
#   wta_f_dir.lef      pin win (out in cells.tcl) declared INPUT
#   store_f_move.lef   pin vs moved right by one 5 nm grid step (edge twin: the unmoved LEF passes;
#                      the label stays inside the moved rectangle, only the shape check sees it)
#   wta8_f_size.lef    SIZE 0.54 um narrower (what Magic writes without the GDS bbox: it leaves
#                      out the ThickGateOx/NWell its GDS output grows past the drawn shapes)
# Prints the CELL=FILE arguments for lef/check.tcl.
set lefdir [file normalize [lindex $argv 0]]
set fd [file join $lefdir faults]
file mkdir $fd
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc pinblock {t p} {
    if {![regexp -indices "\n  PIN $p\n.*?\n  END $p\n" $t r]} { error "plant: no PIN $p" }
    return $r
}
proc edit {cell name body} {
    global lefdir fd
    set t [rd [file join $lefdir $cell.lef]]
    set new [apply [list t $body] $t]
    if {$new eq $t} { error "plant: $cell $name changed nothing" }
    set f [file join $fd ${cell}_f_$name.lef]
    wr $f $new
    puts -nonewline "$cell=$f "
}
edit store nopin { lassign [pinblock $t we] a b; string replace $t $a $b \n }
edit ota layer {
    lassign [pinblock $t out] a b
    set blk [string range $t $a $b]
    string replace $t $a $b [string map {"LAYER Metal3 ;" "LAYER Metal4 ;"} $blk]
}
edit wta dir {
    lassign [pinblock $t win] a b
    set blk [string range $t $a $b]
    string replace $t $a $b [string map {"DIRECTION OUTPUT ;" "DIRECTION INPUT ;"} $blk]
}
edit store move {
    lassign [pinblock $t vs] a b
    set blk [string range $t $a $b]
    regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $blk r x0 y0 x1 y1
    string replace $t $a $b [string map [list $r [format "RECT %.3f %s %.3f %s ;" [expr {$x0+0.005}] $y0 [expr {$x1+0.005}] $y1]] $blk]
}
edit wta8 size {
    regexp {SIZE (\S+) BY} $t - w
    regsub {SIZE \S+ BY} $t "SIZE [format %.3f [expr {$w - 0.54}]] BY" t
    set t
}
puts ""
