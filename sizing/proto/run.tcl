# Element v2 prototypes: the benches of issue 15 on candidates B, C, C0 at the
# corners given and in a fixed-seed Monte Carlo at the first corner; one
# results file per candidate and corner (bench proto_<cand>,
# docs/results-format.md); sizing/proto/table.tcl makes the comparison table.
#   tclsh sizing/proto/run.tcl ?-cands "B C C0"? ?-corners "mos_tt.cap_typ.27 ..."?
#       ?-mc 40? ?-seed 21? ?-jobs N? ?-work build/proto? ?-results results/proto?
#       ?-parts "transfer current coupling mc"? ?-sim 0 (figures from the rows already there)?
#       ?-plan "0.3 0.9 1.5" (the transfer's stored values, a subset)? ?-fault c1_plus30?
# Benches (figures: sizing/proto/figs.tcl):
#   transfer: one element active, the word's three others at |d| = 0, each
#     stored value written through the candidate's write path, then searched
#   current: stored values preset, phases through logic buffers, three
#     back-to-back searches of t_search, the last averaged; idle: biases
#     gated, phases parked; per word: VDD + precharge + drivers + the
#     columns' share (/8) + the bias references' share (/8)
#   coupling: eight words, preset: the exact-match word beside seven words at
#     L1 = 1.4 V, and beside seven exact words
#   mc: the Monte Carlo program of figs.tcl, N samples over 8 decks (seeds
#     seed..seed+7, whatever the number of cores)
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts bench_lib.tcl]
source [file join $here lib.tcl]
source [file join $here figs.tcl]
# default corner: the spec's typical (spec/spec.tcl conditions)
array set o [list -cands "C" -corners [dict get [spec_check::conditions [file join $::root spec spec.tcl]] typical] -mc 0 -jobs 4 -work build/proto -results results/proto \
             -parts "transfer current coupling mc" -seed 21 -sim 1 -plan "" -fault ""]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "run: unknown option $k"; exit 2 }; set o($k) $v }
set bench::jobs $o(-jobs)
array set S [bench::sizes]
# current patterns {search stored}, as the word_current bench
set IPAT {mid {{0.9 0.9 0.9 0.9} {1.05 0.75 1.05 0.75}} low {{0.3 0.3 0.3 0.3} {0.3 0.3 0.3 0.3}}
          far {{0.3 0.3 0.3 0.3} {1.5 1.5 1.5 1.5}} high {{1.5 1.5 1.5 1.5} {1.5 1.5 1.5 1.5}}}

proc rows_of {dir n} {
    set f [file join $dir $n.res]
    if {![file exists $f]} { error "no rows from $n (log [file join $dir $n.log])" }
    set ch [open $f]; set r {}
    foreach l [split [read $ch] \n] { if {[llength $l]} { lappend r $l } }
    close $ch; return $r
}
# decks of a part: dict name -> deck text; and what the figures need
# the transfer plan, or the stored values of -plan
proc plan {} {
    set out {}
    foreach {vb vas} [proto::transfer_plan] { if {$::o(-plan) eq "" || $vb in $::o(-plan)} { lappend out $vb $vas } }
    return $out
}
proc decks_transfer {P c tag} {
    set decks {}
    foreach {vb vas} [plan] {
        set prog [list [list write [list $vb 0.9 0.9 0.9]]]
        foreach va $vas { lappend prog [list search [list $va 0.9 0.9 0.9]] }
        set n ${tag}_t[string map {. p} $vb]
        dict set decks $n [proto::deck $P $c $prog $n.res]
    }
    return $decks
}
proc decks_current {P c tag} {
    set decks {}
    foreach {nm pat} $::IPAT {
        lassign $pat sv st
        set prog [list [list search $sv] [list search $sv] [list search $sv]]
        if {$nm eq "mid"} { lappend prog {park 200} }
        set n ${tag}_i$nm
        dict set decks $n [proto::deck $P $c $prog $n.res 1 0 1 1 0.5n [list 0 $st]]
    }
    return $decks
}
proc decks_coupling {P c tag} {
    set sv $proto::mcword
    set far {}; foreach v $sv { lappend far [expr {$v < 0.9 ? $v + 0.35 : $v - 0.35}] }
    set decks {}
    foreach kind {far same} {
        set pre [list 0 $sv]
        for {set w 1} {$w < 8} {incr w} { lappend pre $w [expr {$kind eq "far" ? $far : $sv}] }
        set n ${tag}_c$kind
        dict set decks $n [proto::deck $P $c [list [list search $sv] [list search $sv]] $n.res 0 0 1 8 0.5n $pre]
    }
    return $decks
}
proc decks_mc {P c tag n seed} {
    set decks {}; set chunks [expr {min(8, $n)}]
    for {set i 0} {$i < $chunks} {incr i} {
        set ns [expr {$n/$chunks + ($i < $n%$chunks)}]
        set nm ${tag}_mc$i
        dict set decks $nm [proto::deck $P $c [proto::mc_prog] $nm.res 0 $ns [expr {$seed+$i}]]
    }
    return $decks
}
proc figs_transfer {dir decks} {
    set in {}
    foreach {vb vas} [plan] n [dict keys $decks] { lappend in $vb $vas [rows_of $dir $n] }
    proto::transfer_calc $in
}
proc figs_current {P dir decks} {
    set rs {}; foreach n [dict keys $decks] { lappend rs [rows_of $dir $n] }
    proto::current_calc $rs [expr {([dict get $P fol_i_A] + [dict get $P ota_i_A] + [dict get $P cmp_i_A])/8.0}]
}
proc figs_coupling {dir decks g} {
    lassign [dict keys $decks] far same
    proto::coupling_calc [rows_of $dir $far] [rows_of $dir $same] $g
}
proc figs_mc {dir decks g} {
    # samples are numbered within each deck: name them deck/sample
    set rows {}
    foreach n [dict keys $decks] { foreach r [rows_of $dir $n] { lset r 0 "$n/[lindex $r 0]"; lappend rows $r } }
    proto::mc_calc $rows $g
}
# a deck whose rows are incomplete (ngspice gave up: "timestep too small" once
# on the bias node of the eight-word deck) is rerun, at most twice: trapezoidal
# integration with a tighter reltol, then also gmin stepping's start at 1e-10.
# The retries are counted and printed, never silent.
set retries {"" ".option method=trap reltol=5e-5\n" ".option method=trap reltol=5e-5 gmin=1e-10\n"}
proc complete {dir n} {
    set f [file join $dir $n.res]
    if {![file exists $f]} { return 0 }
    set ch [open $f]; set t [read $ch]; close $ch
    set rows [lmap l [split $t \n] { if {[llength $l]} { set l } else continue }]
    if {![llength $rows]} { return 0 }
    foreach r $rows { foreach x [lrange $r 3 end] { if {![string is double -strict $x]} { return 0 } } }
    # the same number of fields in every row of a kind
    foreach kind {S W} { set ls [lsort -unique [lmap r [lsearch -all -inline -index 1 $rows $kind] {llength $r}]]; if {[llength $ls] > 1} { return 0 } }
    return 1
}
# dir is this candidate's (and fault's) own; the decks running side by side in it each get
# their own folder from bench::run (one folder per worker)
proc runparts {dir all} {
    if {!$::o(-sim)} return
    set todo $all
    for {set try 0} {$try < [llength $::retries] && [dict size $todo]} {incr try} {
        set decks {}
        dict for {n d} $todo {
            file delete [file join $dir $n.res]
            if {$try > 0} {
                set i [string first "\n.option rshunt" $d]
                set d "[string range $d 0 $i][lindex $::retries $try][string range $d [expr {$i+1}] end]"
                puts "proto: retry $try of $n"
                incr ::nretry
            }
            dict set decks $n $d
        }
        bench::run $dir $decks
        set todo [dict filter $decks script {n d} { expr {![complete $dir $n]} }]
    }
}
set nretry 0

file mkdir $o(-results)
set rc 0
# planted faults of the brief on the prototype: the results carry the fault in their netlist tag
set faults {c1_plus30 {c1_scale 1.1401754}}
if {$o(-fault) ne "" && ![dict exists $faults $o(-fault)]} { puts stderr "run: unknown fault $o(-fault) ([dict keys $faults])"; exit 2 }
set ntag [expr {$o(-fault) eq "" ? "schematic" : "schematic_$o(-fault)"}]
foreach cand $o(-cands) {
    set P [proto::params $cand [array get S]]
    if {$o(-fault) ne ""} { set P [dict merge $P [dict get $faults $o(-fault)]] }
    set dir [file join $o(-work) $cand[expr {$o(-fault) eq "" ? "" : "_$o(-fault)"}]]
    foreach clabel $o(-corners) {
        set t0 [clock seconds]
        set c [bench::corner $clabel]
        set tag [string map {. _ - m} ${cand}_$clabel]
        set all {}
        foreach part {transfer current coupling} {
            if {$part ni $o(-parts)} continue
            set D($part) [decks_$part $P $c $tag]
            set all [dict merge $all $D($part)]
        }
        runparts $dir $all
        set figs {}
        if {[catch {
            if {[info exists D(transfer)]} { set figs [dict merge $figs [figs_transfer $dir $D(transfer)]] }
            set g [expr {[dict exists $figs gain] ? [dict get $figs gain] : 1.0}]
            if {[info exists D(current)]} { set figs [dict merge $figs [figs_current $P $dir $D(current)]] }
            if {[info exists D(coupling)]} { set figs [dict merge $figs [figs_coupling $dir $D(coupling) $g]] }
        } err]} { puts "proto: $cand $clabel: ERROR $err"; set rc 1 }
        if {[dict size $figs]} { results::write [results::path $o(-results) proto_$cand $ntag $clabel] proto_$cand $ntag $clabel $figs }
        set line "proto $cand $clabel:"; dict for {k v} $figs { append line " $k=[format %.4g $v]" }
        puts "$line ([expr {[clock seconds]-$t0}] s)"
        array unset D
    }
    if {$o(-mc) > 0 && "mc" in $o(-parts)} {
        set t0 [clock seconds]
        set clabel mc$o(-mc).[lindex $o(-corners) 0]
        set c [bench::corner $clabel]
        set tag [string map {. _ - m} ${cand}_$clabel]
        set decks [decks_mc $P $c $tag $o(-mc) $o(-seed)]
        runparts $dir $decks
        # input-referred by the first corner's transfer gain (it must have run)
        set nom [results::path $o(-results) proto_$cand $ntag [lindex $o(-corners) 0]]
        if {[catch {dict get [results::read $nom] gain} g]} { puts "proto: $cand $clabel: ERROR no transfer gain at [lindex $o(-corners) 0] ($g)"; set rc 1; continue }
        if {[catch {figs_mc $dir $decks $g} figs]} { puts "proto: $cand $clabel: ERROR $figs"; set rc 1; continue }
        results::write [results::path $o(-results) proto_$cand $ntag $clabel] proto_$cand $ntag $clabel $figs
        set line "proto $cand $clabel:"; dict for {k v} $figs { append line " $k=[format %.4g $v]" }
        puts "$line ([expr {[clock seconds]-$t0}] s)"
    }
}
puts "proto: $nretry deck(s) retried"
exit $rc
