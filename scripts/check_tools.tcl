# Reports the tools and versions found; fails when a required one is missing.
set need {ngspice tclsh}
set want {xschem magic netgen klayout openvaf}
set bad 0
foreach t [concat $need $want] {
    set p [auto_execok $t]
    if {$p eq ""} {
        puts [format "  %-8s not found" $t]
        if {$t in $need} { incr bad }
        continue
    }
    switch $t {
        ngspice { catch {exec -ignorestderr ngspice -v} v; set v [lindex [regexp -inline {ngspice-\d+} $v] 0] }
        tclsh   { set v "Tcl [info patchlevel]" }
        magic   { catch {exec magic --version} v }
        netgen  { set v "(present)" }
        klayout { catch {exec klayout -v} v }
        xschem  { catch {exec xschem -v 2>@1} v; set v [lindex [regexp -inline {XSCHEM V[\d.]+} $v] 0] }
        default { set v "(present)" }
    }
    puts [format "  %-8s %s" $t [string trim [lindex [split $v \n] 0]]]
}
foreach pkg {yaml tcltest math::statistics} {
    if {[catch {package require $pkg} v]} { puts "  tcllib $pkg missing (apt-get install tcllib)"; incr bad } 
}
if {![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} { puts "  PDK ihp-sg13g2 not under $env(PDK_ROOT)"; incr bad }
exit [expr {$bad > 0}]
