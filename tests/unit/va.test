# Behavioural view (issue 6): row readers, least squares, behavioural DUT netlist, wrappers'
# pins against the xschem cells, params file consistency, Verilog-A restrictions (OpenVAF).
# No simulator runs here (make va / make va-check run ngspice).
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source $root/scripts/bench_lib.tcl
source $root/scripts/va_lib.tcl
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] va_test_[pid]]
file mkdir $tmp
proc wr {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }

test rows-retry {absdiff rows: operands from the deck, a failed row replaced by its retry} -body {
    set d $tmp/rows; file mkdir $d
    wr $d/mos_tt_cap_typ_27_0.cir "x\ncompose pa values 0.3 0.9 0\ncompose pb values 1.5 0.9 0\n"
    wr $d/mos_tt_cap_typ_27_0.res "0 0 1.2 2.4 1e-5\n0 1  1.2 1e-5\n"
    wr $d/mos_tt_cap_typ_27_0_retry_0_0p9_0p9.cir "x\ncompose pa values 0.9 0\ncompose pb values 0.9 0\n"
    wr $d/mos_tt_cap_typ_27_0_retry_0_0p9_0p9.res "0 0 1.2 1.205 1e-5\n"
    # another corner with a prefix-like name must not be read
    wr $d/mos_tt_cap_typ_2_0.cir "x\ncompose pa values 0.5 0\ncompose pb values 0.5 0\n"
    wr $d/mos_tt_cap_typ_2_0.res "0 0 1.2 9 1e-5\n"
    lsort [lmap r [va::absdiff_rows $d mos_tt.cap_typ.27] { format "%.1f %.1f %.3f" {*}$r }]
} -result {{0.3 1.5 1.200} {0.9 0.9 0.005}}
test rows-retry-k {absdiff rows: a retry deck named with the point index (runner since 2ac146c) is read} -body {
    set d $tmp/rowsk; file mkdir $d
    wr $d/mos_tt_cap_typ_27_0.cir "x\ncompose pa values 0.3 0.9 0\ncompose pb values 1.5 0.9 0\n"
    wr $d/mos_tt_cap_typ_27_0.res "0 0 1.2 2.4 1e-5\n0 1  1.2 1e-5\n"
    wr $d/mos_tt_cap_typ_27_0_retry_0_1_0p9_0p9.cir "x\ncompose pa values 0.9 0\ncompose pb values 0.9 0\n"
    wr $d/mos_tt_cap_typ_27_0_retry_0_1_0p9_0p9.res "0 0 1.2 1.205 1e-5\n"
    lsort [lmap r [va::absdiff_rows $d mos_tt.cap_typ.27] { format "%.1f %.1f %.3f" {*}$r }]
} -result {{0.3 1.5 1.200} {0.9 0.9 0.005}}
test rows-missing {no rows: an error naming the corner} -body {
    va::absdiff_rows $tmp/none mos_ss.cap_wcs.85
} -returnCodes error -match glob -result {no absdiff rows for mos_ss.cap_wcs.85*}
test store-rows {store rows and measurement times from the deck} -body {
    set d $tmp/st; file mkdir $d
    wr $d/droop_mos_tt_cap_typ_m40.cir "meas tran h0 find v(vs0) at=1010n\nmeas tran e0 find v(vs0) at=1.0011m\n"
    wr $d/droop_mos_tt_cap_typ_m40.res "0.3 0.297 0.2969\n"
    lassign [va::store_rows $d mos_tt.cap_typ.-40] th te rows
    list [format %.3g $th] [format %.5g $te] $rows
} -result {1.01e-06 0.0010011 {{0.3 0.297 0.2969}}}
test spice-num {SPICE suffixes} -body {
    lmap s {1010n 1.0011m 2meg 3 5p} { format %.6g [va::spice_num $s] }
} -result {1.01e-06 0.0010011 2e+06 3 5e-12}
test lsq-exact {least squares recovers the coefficients of noiseless data} -body {
    set A {}; set y {}
    foreach a {0.3 0.7 1.1 1.5} { foreach b {0.3 0.9 1.5} {
        lappend A [va::absdiff_basis $a $b 0.9]
        set x [va::absdiff_basis $a $b 0.9]
        lappend y [expr {0.004 + 1.02*[lindex $x 1] - 0.01*[lindex $x 2] + 0.003*[lindex $x 3] - 0.04*[lindex $x 4] - 0.006*[lindex $x 5] + 1e-5*[lindex $x 6]}]
    }}
    lassign [va::lsq $A $y] c mx
    list [lmap k $c { format %.5g $k }] [expr {$mx < 1e-12}]
} -result {{0.004 1.02 -0.01 0.003 -0.04 -0.006 1e-05} 1}
test pins {wrappers have the pins of the xschem cells, in order} -body { va::check_pins } -result {}
test pins-fault {a wrapper with two pins swapped is caught} -body {
    set t [rd $root/va/cells_va.spice]
    regsub {\.subckt store wl we web vs vss} $t {.subckt store we wl web vs vss} t
    wr $tmp/w.spice $t
    va::check_pins $tmp/w.spice
} -match glob -result {{store: wrapper pins*}}
test dut {behavioural DUT: store/absdiff replaced by wrappers, other cells stay, params included} -body {
    set f [va::dut $tmp $root/va/params.inc]
    set t [rd $f]
    list [regexp -all {\.subckt store } $t] [regexp -all {\.subckt absdiff } $t] [regexp {Nst wl we vs vss km_store_m} $t] \
        [regexp {\.subckt slice } $t] [regexp {Xxsw wl we vs vss sg13_hv_nmos} $t] [regexp {\.include .*params\.inc} $t]
} -result {1 1 1 1 0 1}
test dut-fault {planted model fault: one fitted parameter scaled after the params file} -body {
    set P [va::params $root/va/params.inc]
    set t [rd [va::dut $tmp $root/va/params.inc {km_ad_gain 1.1}]]
    regexp {planted model fault: km_ad_gain x 1.1\n\.param km_ad_gain = (\S+)} $t -> g
    expr {abs($g - 1.1*[dict get $P km_ad_gain]) < 1e-9}
} -result 1
test dut-fault-unknown {a fault on a parameter the file lacks is an error} -body {
    va::dut $tmp $root/va/params.inc {km_nope 2}
} -returnCodes error -match glob -result {planted fault: no .param km_nope*}
test params-complete {every {param} the wrappers use is in each params file, each generated} -body {
    set used [lsort -unique [regexp -all -inline {\{km_[a-z0-9_]+\}} [rd $root/va/cells_va.spice]]]
    set bad {}
    foreach f [glob $root/va/params*.inc] {
        set t [rd $f]
        if {![string match "*GENERATED by scripts/fit.tcl*" $t]} { lappend bad "[file tail $f]: not generated" }
        set P [va::params $f]
        foreach u $used { set n [string trim $u "{}"]; if {![dict exists $P $n]} { lappend bad "[file tail $f]: $n" } }
    }
    set bad
} -result {}
test va-restrictions {Verilog-A: no @(cross), absdelay, laplace, slew, last_crossing; km_ module names} -body {
    set bad {}
    foreach f [glob $root/va/*.va] {
        set t [regsub -all {//[^\n]*} [rd $f] ""]
        foreach w {@(cross absdelay laplace_ slew( last_crossing} { if {[string first $w $t] >= 0} { lappend bad "[file tail $f]: $w" } }
        foreach m [regexp -all -inline {module\s+(\w+)} $t] { if {$m ne "module" && ![string match module* $m] && ![string match km_* $m]} { lappend bad "[file tail $f]: module $m" } }
    }
    set bad
} -result {}
test fit-doc {docs/fit.md is the generated report} -body {
    string match "# Behavioural view: fitted parameters (generated)*GENERATED by*" [rd $root/docs/fit.md]
} -result 1
file delete -force $tmp
cleanupTests
