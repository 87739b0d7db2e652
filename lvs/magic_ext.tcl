# lvs/magic_ext.tcl - Magic extraction of one cell for LVS:
#   magic ... lvs/magic_ext.tcl DIR CELL  -> DIR/CELL.lvs.spice (ext files under DIR/ext_CELL)
lassign [lrange $argv end-1 end] dir c
cd $dir
load $c
select top cell
file mkdir ext_$c
extract path ext_$c
extract all
ext2spice lvs
ext2spice -p ext_$c -o $c.lvs.spice
puts "magic-ext: $c done"
quit -noprompt
