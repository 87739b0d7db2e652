# Unit tests of the fresh-machine guards: a wrong kit (PDK=nokit) or a PDK_ROOT without the
# kit stops every entry point at once with one line naming the kit and the path; corner labels
# are checked against the spec's grid (mc0 rejected, the message lists the valid values).
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kit_test.[pid]]
file mkdir $tmp
set kit ihp-sg13g2
set good [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
# run a command with PDK / PDK_ROOT set (PDK "" = unset); -> {exit-code output}
proc with_kit {pdk pdkroot args} {
    set e [expr {$pdk eq "" ? [list env -u PDK PDK_ROOT=$pdkroot] : [list env PDK=$pdk PDK_ROOT=$pdkroot]}]
    set rc [catch {exec {*}$e {*}$args 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $out "" out
    list $code [string trim $out]
}
proc one_line {r args} {
    lassign $r code out
    set ok [expr {$code == 2 && [llength [split $out \n]] == 1}]
    foreach w $args { if {[string first $w $out] < 0} { set ok 0 } }
    if {!$ok} { puts "got: $r" }
    return $ok
}
set tclsh [info nameofexecutable]
# every Tcl entry point that needs the kit, and make (its guard runs before any target)
set entries [list \
    [list make -s -C $root help] \
    [list make -s -C $root layout] \
    [list $tclsh $root/scripts/run_bench.tcl -bench absdiff_transfer] \
    [list $tclsh $root/scripts/compare_views.tcl] \
    [list $tclsh $root/scripts/gen_cace.tcl] \
    [list $tclsh $root/scripts/fit.tcl] \
    [list $tclsh $root/scripts/va_check.tcl] \
    [list $tclsh $root/scripts/check_cells.tcl] \
    [list $tclsh $root/sizing/devchar.tcl -work $tmp/devchar] \
    [list $tclsh $root/sizing/proto/run.tcl] \
    [list $tclsh $root/drc/run.tcl store] \
    [list $tclsh $root/lvs/run.tcl store] \
    [list $tclsh $root/pex/run.tcl store] \
    [list $tclsh $root/lef/run.tcl store]]
test kit-nokit {PDK=nokit stops every entry point with one line naming the kit and PDK_ROOT} -body {
    set bad {}
    foreach e $entries { if {![one_line [with_kit nokit $good {*}$e] "PDK=nokit" $kit $good]} { lappend bad [lrange $e 0 1] } }
    set bad
} -result {}
test kit-no-root {a PDK_ROOT without the kit stops every entry point with one line naming it} -body {
    set bad {}
    foreach e $entries { if {![one_line [with_kit $kit $tmp/empty {*}$e] $kit "PDK_ROOT=$tmp/empty"] } { lappend bad [lrange $e 0 1] } }
    set bad
} -result {}
test kit-unset {PDK unset takes the spec's kit} -body {
    with_kit "" $good $tclsh $root/scripts/kit.tcl
} -result [list 0 "ok $kit"]
test kit-right {PDK=ihp-sg13g2 with the kit present passes the guard} -body {
    with_kit $kit $good $tclsh $root/scripts/kit.tcl
} -result [list 0 "ok $kit"]

# corner labels (bench::corner, through run_bench)
set env(PDK) $kit; set env(PDK_ROOT) $good
source [file join $root scripts bench_lib.tcl]
test corner-mc0 {mc0. is rejected (it would run as nominal)} -body {
    list [catch {bench::corner mc0.mos_tt.cap_typ.27} m] [string match "*N >= 1*" $m]
} -result {1 1}
test corner-valid {mc40 and the grid's corners are accepted} -body {
    list [dict get [bench::corner mc40.mos_tt.cap_typ.27] mc] [dict get [bench::corner mos_ff.cap_bcs.-40] temp]
} -result {40 -40}
test corner-message {a bad label's message lists the valid values} -body {
    catch {bench::corner mos_tt.cap_typ.26} m
    set ok 1
    foreach w {mos_tt mos_ss mos_ff mos_sf mos_fs cap_typ cap_bcs cap_wcs -40 27 85} { if {[string first $w $m] < 0} { set ok 0 } }
    list $ok [string match "*'mos_tt.cap_typ.26'*" $m]
} -result {1 1}
test corner-run-bench {run_bench refuses a bad label before it runs anything} -body {
    lassign [with_kit $kit $good $tclsh $root/scripts/run_bench.tcl -bench absdiff_transfer -corners {mos_tt.cap_typ.27 mc0.mos_tt.cap_typ.27} -work $tmp/w -results $tmp/r] code out
    list $code [string match "*mc0.mos_tt.cap_typ.27*" $out] [file exists $tmp/r]
} -result {2 1 0}
file delete -force $tmp
cleanupTests
