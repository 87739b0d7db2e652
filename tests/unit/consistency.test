# Unit tests for scripts/spec_consistency.tcl (every consumer of spec/spec.tcl against it)
# and scripts/spec_cond.tcl (the conditions printer the Makefile reads).
# The planted values go into a copy of the consumers under the system temp dir, never the repo.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set checker [file join $root scripts spec_consistency.tcl]
set printer [file join $root scripts spec_cond.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] consistency_test.[pid]]

proc run {args} {
    set rc [catch {exec [info nameofexecutable] {*}$args 2>@1} out eo]
    if {$rc} {
        set ec [dict get $eo -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}
# a copy of what the checker reads: the spec, the Makefile and the consumers
proc copy_tree {dst} {
    file delete -force $dst
    foreach {d pat} {spec *.tcl scripts *.tcl cace *.yaml xschem *.tcl xschem/tb *.tcl sizing *.tcl sizing/proto *.tcl pex *.tcl} {
        file mkdir [file join $dst $d]
        foreach f [glob -nocomplain -directory [file join $::root $d] $pat] { file copy $f [file join $dst $d] }
    }
    file copy [file join $::root Makefile] $dst
    return $dst
}
# replace the first occurrence of old by new in DST/rel (old must be there)
proc plant {dst rel old new} {
    set f [file join $dst $rel]
    set ch [open $f]; fconfigure $ch -encoding utf-8; set t [read $ch]; close $ch
    set i [string first $old $t]
    if {$i < 0} { error "plant: '$old' not in $rel" }
    set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
    set ch [open $f w]; fconfigure $ch -encoding utf-8; puts -nonewline $ch $t; close $ch
}
# the checker on a copy with one value planted: {exit code, files named by FAIL lines, summary}
proc planted {rel old new} {
    set d [copy_tree $::tmp/tree]
    plant $d $rel $old $new
    lassign [run $::checker -root $d] rc out
    set files [lsort -unique [lmap l [regexp -all -inline -line {^FAIL [^:]+:} $out] {string range $l 5 end-1}]]
    list $rc $files [expr {[regexp -line {^consistency: \d+ passed, [1-9]\d* failed$} $out] ? "fails" : "no fail line"}]
}
proc fail_lines {out} { regexp -all -inline -line {^FAIL .*$} $out }

test consistency-repo {the checker passes on the repository} -body {
    lassign [run $checker] rc out
    list $rc [regexp -line {^consistency: ([1-9]\d*) passed, 0 failed$} $out] [fail_lines $out]
} -result {0 1 {}}

test consistency-copy {an unchanged copy passes too (the copy holds every file the checker reads)} -body {
    lassign [run $checker -root [copy_tree $tmp/tree]] rc out
    list $rc [regexp -line {^consistency: ([1-9]\d*) passed, 0 failed$} $out] [fail_lines $out]
} -result {0 1 {}}

test consistency-cace-limit {a CACE limit changed in cace/absdiff.yaml fails, naming the file} -body {
    # the asymmetry maximum (nl's is 1.0): 5.0 -> 6.0
    planted cace/absdiff.yaml "value: 5.0" "value: 6.0"
} -result {1 cace/absdiff.yaml fails}

test consistency-cace-limit-line {the failing limit line names the row, figure and both values} -body {
    set d [copy_tree $tmp/tree]
    plant $d cace/absdiff.yaml "value: 5.0" "value: 6.0"
    lassign [run $checker -root $d] rc out
    fail_lines $out
} -result {{FAIL cace/absdiff.yaml: transfer asym (asym_mV) limit maximum 6.0 vs spec asymmetry asym_mV <= 5.0}}

test consistency-ci-pairing {a CI corner with the wrong CAP corner (mos_ss.cap_bcs.85) in scripts/ci_sim.tcl fails} -body {
    planted scripts/ci_sim.tcl {set corners [dict get $COND ci_corners]} {set corners {mos_tt.cap_typ.27 mos_ss.cap_bcs.85 mos_ff.cap_bcs.-40}}
} -result {1 scripts/ci_sim.tcl fails}

test consistency-ci-pairing-label {... and the literal itself is named with the pairing it breaks} -body {
    set d [copy_tree $tmp/tree]
    plant $d scripts/ci_sim.tcl {set corners [dict get $COND ci_corners]} {set corners {mos_tt.cap_typ.27 mos_ss.cap_bcs.85 mos_ff.cap_bcs.-40}}
    lassign [run $checker -root $d] rc out
    llength [lsearch -all -regexp [fail_lines $out] {^FAIL scripts/ci_sim.tcl: corner label .* mos_ss.cap_bcs.85 vs spec cap_pairing mos_ss cap_bcs -> mos_ss cap_wcs$}]
} -result 1

test consistency-xview-tol {a 4.9 mV cross-view tolerance in scripts/compare_views.tcl fails} -body {
    planted scripts/compare_views.tcl {[dict get [spec_check::conditions $::root/spec/spec.tcl] xview_l1_tol_mV]} 4.9
} -result {1 scripts/compare_views.tcl fails}

test consistency-make-temp {a temperature 26 in the Makefile's grid fails} -body {
    planted Makefile {CORNERS_FULL := $(shell $(TCLSH) scripts/spec_cond.tcl grid)} \
        {CORNERS_FULL := $(foreach m,tt ss ff sf fs,$(foreach c,typ bcs wcs,$(foreach t,-40 26 85,mos_$(m).cap_$(c).$(t))))}
} -result {1 Makefile fails}

test consistency-make-literal {a typed corner at 26 C in a Makefile variable fails} -body {
    planted Makefile {CACE_SHORT   := $(CORNERS_CI)} {CACE_SHORT   := mos_tt.cap_typ.26 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}
} -result {1 Makefile fails}

test consistency-mc39 {mc39 in a CI script fails} -body {
    planted scripts/ci_array.tcl {set mc mc[dict get $COND mc_samples].[dict get $COND mc_corner]} {set mc mc39.mos_tt.cap_typ.27}
} -result {1 scripts/ci_array.tcl fails}

test consistency-vdd {vdd 3.0 in a CACE datasheet fails} -body {
    planted cace/store.yaml "enumerate: \[3.3\]" "enumerate: \[3.0\]"
} -result {1 cace/store.yaml fails}

test consistency-itol {ci_array's independent-check tolerance typed 0.2 fails} -body {
    planted scripts/ci_array.tcl {-i_tol [dict get $COND indep_tol]} {-i_tol 0.2}
} -result {1 scripts/ci_array.tcl fails}

test consistency-seed {run_bench's -seed default typed 12 fails} -body {
    planted scripts/run_bench.tcl {-seed [dict get $COND mc_seed]} {-seed 12}
} -result {1 scripts/run_bench.tcl fails}

test consistency-sizes {sizes.tcl's vdd_V off the spec's supply fails} -body {
    planted sizing/sizes.tcl {set size(vdd_V) 3.3} {set size(vdd_V) 3.0}
} -result {1 sizing/sizes.tcl fails}

test consistency-pex-mode {pex/run.tcl defaulting to mode rc fails} -body {
    planted pex/run.tcl {if {$mode eq ""} { set mode [dict get $EXT mode] }} {if {$mode eq ""} { set mode rc }}
} -result {1 pex/run.tcl fails}

test consistency-datasheet {a datasheet whose typical column is another corner fails} -body {
    planted scripts/datasheet.tcl {set tc [dict get [datasheet::cond] typical]} {set tc mos_ss.cap_wcs.85}
} -result {1 scripts/datasheet.tcl fails}

test consistency-spec-change {a changed spec value fails every consumer that types it, not those that read it} -body {
    # indep_tol 0.15 -> 0.2 in the spec: ci_array reads it, so the copy stays consistent
    set d [copy_tree $tmp/tree]
    plant $d spec/spec.tcl "indep_tol       0.15" "indep_tol       0.2"
    lassign [run $checker -root $d] rc out
    list $rc [fail_lines $out]
} -result {0 {}}

test consistency-usage {bad usage exits 2} -body {
    lindex [run $checker -bogus x] 0
} -result 2

test spec-cond-grid {spec_cond.tcl grid prints the 45 corners; ci_corners, mc, a subkey} -body {
    list [llength [lindex [run $printer grid] 1]] [lindex [run $printer ci_corners] 1] \
        [string match mc*.* [lindex [run $printer mc] 1]] [lindex [run $printer extraction tool] 1]
} -result {45 {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40} 1 magic}

test spec-cond-unknown {spec_cond.tcl: an unknown key exits 2} -body {
    lindex [run $printer nokey] 0
} -result 2

file delete -force $tmp
cleanupTests
