# Shared pieces of the CACE flow (scripts/gen_cace.tcl, scripts/cace_results.tcl,
# scripts/cace_post.tcl): which spec figure each CACE result carries, and
# the corner grid. CACE scales a limit by its unit (5 mV -> 0.005), so the
# CACE results are in base units (V, fraction) and the results files in the
# spec's units: value_in_spec_unit = cace_value * scale.
set ::root [file normalize [file join [file dirname [info script]] ..]]
if {![namespace exists ::spec_check]} { source [file join $::root scripts spec_check.tcl] }
namespace eval cace {
    # datasheet (= DUT cell) -> parameter -> {bench template results}
    #   results: list of {cace_result spec_figure scale cace_unit}
    variable sheets {
        store {
            droop {bench store_droop template store_droop.sch
                   results {{droop droop_mV 1e3 mV} {pedestal pedestal_mV 1e3 mV}}}
        }
        absdiff {
            transfer {bench absdiff_transfer template absdiff_transfer.sch
                      results {{nl nl_pct 100.0 %} {asym asym_mV 1e3 mV} {gain gain 1.0 {}} {offset offset_mV 1e3 mV}}}
        }
    }
    # the grid, the supply, the typical corner and the short set (typical and the two
    # extremes CI uses): the spec's conditions (spec/spec.tcl)
    variable cond [spec_check::conditions [file join $::root spec spec.tcl]]
    variable mos   [dict get $cond mos_corners]
    variable caps  [dict get $cond cap_corners]
    variable temps [dict get $cond temps_C]
    variable vdd   [dict get $cond supply_V]
    variable typical [dict get $cond typical]
    variable short [dict get $cond ci_corners]
}
proc cace::full_corners {} { spec_check::grid $cace::cond }
# spec figure of a CACE result name: {bench figure scale} or ""
proc cace::figure_of {cell param result} {
    set p [dict get $cace::sheets $cell $param]
    foreach r [dict get $p results] {
        lassign $r cr fig scale
        if {$cr eq $result} { return [list [dict get $p bench] $fig $scale] }
    }
    return ""
}
