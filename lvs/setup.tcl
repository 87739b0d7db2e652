# lvs/setup.tcl - netgen setup of lvs/run.tcl: the kit's setup file, then a stricter MOS W/L
# tolerance. The kit allows 1 % (tolerance {w 0.01} {l 0.01}, relative): a W one 5 nm grid step
# off passes on any device wider than 0.5 um (the store switch, 1.15 um, is 0.43 % off).
# 0.1 % catches one grid step on every device up to W = 5 um (after netgen sums parallel
# fingers). Not tighter: the OTA's input pair is drawn 7 x 9.15 = 64.05 um against the
# schematic's 64 um (0.078 %; the kit generator rounds W/ng = 9.143 um to 0.01 um).
source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
foreach dev {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos} {
    foreach k {1 2} {
        if {[lsearch [set cells$k] $dev] >= 0} { property "-circuit$k $dev" tolerance {w 0.001} {l 0.001} }
    }
}
