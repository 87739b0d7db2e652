# Kenmatch cells: the circuit of every cell, as instances with named pin
# connections. Device sizes are expressions over sizing/sizes.tcl (size(...)),
# never numbers typed here. scripts/gen_cells.tcl turns this into xschem
# schematics and symbols (xschem/*.sch, *.sym) and SPICE subcircuits.
# Instance types: nmos/pmos (sg13_hv_*, pins d g s b; w = total width, ng
# fingers), cap (cap_cmim, pins top bot, w l), or another cell of this file.
# Pin directions: in, out or io (first letter of the pin list entry's dir).

# transmission gate
cell tg {a io b io en in enb in vdd io vss io} {
    xn nmos {d a g en  s b b vss} {w $size(tg_n_w_um) l $size(tg_n_l_um)}
    xp pmos {d a g enb s b b vdd} {w $size(tg_p_w_um) l $size(tg_p_l_um)}
}
cell inv {a in y out vdd io vss io} {
    xn nmos {d y g a s vss b vss} {w $size(logic_n_w_um) l 0.45}
    xp pmos {d y g a s vdd b vdd} {w $size(logic_p_w_um) l 0.40}
}
cell nand2 {a in b in y out vdd io vss io} {
    xn1 nmos {d y g a s m b vss} {w 2*$size(logic_n_w_um) l 0.45}
    xn2 nmos {d m g b s vss b vss} {w 2*$size(logic_n_w_um) l 0.45}
    xp1 pmos {d y g a s vdd b vdd} {w $size(logic_p_w_um) l 0.40}
    xp2 pmos {d y g b s vdd b vdd} {w $size(logic_p_w_um) l 0.40}
}
cell nor2 {a in b in y out vdd io vss io} {
    xn1 nmos {d y g a s vss b vss} {w $size(logic_n_w_um) l 0.45}
    xn2 nmos {d y g b s vss b vss} {w $size(logic_n_w_um) l 0.45}
    xp1 pmos {d m g a s vdd b vdd} {w 2*$size(logic_p_w_um) l 0.40}
    xp2 pmos {d y g b s m b vdd} {w 2*$size(logic_p_w_um) l 0.40}
}
# comparator: static preamp + clocked latch. The preamp (weak-inversion pair,
# diode loads with a cross-coupled share for gain) never switches, so its
# gate charge never kicks inp/inn (weakly driven follower outputs); PMOS
# switches isolate the latch from it while clk is high. Offset: the pair's
# area (sizing/hand.tcl). clk high evaluates; outp rises when inp > inn; both
# outputs low in reset (their inverters draw from the latch pmos tail t2,
# held at vss in reset). vbn: the OTA's tail bias, mirrored for the preamp.
cell cmp {inp in inn in clk in vbn in outp out outn out vdd io vss io} {
    xpt nmos {d ps g vbn s vss b vss} {w $size(cmp_pre_tail_w_um) l $size(cmp_pre_tail_l_um)}
    xp1 nmos {d xn g inp s ps b vss} {w $size(cmp_in_w_um) l $size(cmp_in_l_um) ng {int(ceil($size(cmp_in_w_um)/10.0))}}
    xp2 nmos {d xp g inn s ps b vss} {w $size(cmp_in_w_um) l $size(cmp_in_l_um) ng {int(ceil($size(cmp_in_w_um)/10.0))}}
    xd1 pmos {d xn g xn s vdd b vdd} {w $size(cmp_ld_w_um) l $size(cmp_ld_l_um)}
    xd2 pmos {d xp g xp s vdd b vdd} {w $size(cmp_ld_w_um) l $size(cmp_ld_l_um)}
    xc1 pmos {d xn g xp s vdd b vdd} {w $size(cmp_lc_w_um) l $size(cmp_ld_l_um)}
    xc2 pmos {d xp g xn s vdd b vdd} {w $size(cmp_lc_w_um) l $size(cmp_ld_l_um)}
    xs1 pmos {d ln g clk s xn b vdd} {w $size(cmp_sw_w_um) l 0.40}
    xs2 pmos {d lp g clk s xp b vdd} {w $size(cmp_sw_w_um) l 0.40}
    xck inv {a clk y clkb vdd vdd vss vss} {}
    xt1 nmos {d t1 g clk s vss b vss} {w $size(cmp_tail_w_um) l $size(cmp_tail_l_um)}
    xn1 nmos {d ln g lp s t1 b vss} {w $size(cmp_latch_n_w_um) l $size(cmp_latch_n_l_um)}
    xn2 nmos {d lp g ln s t1 b vss} {w $size(cmp_latch_n_w_um) l $size(cmp_latch_n_l_um)}
    xh nmos {d t2 g clkb s vss b vss} {w $size(cmp_hold_w_um) l $size(cmp_hold_l_um)}
    xt2 pmos {d t2 g clkb s vdd b vdd} {w $size(cmp_tail_p_w_um) l 0.40}
    xl1 pmos {d ln g lp s t2 b vdd} {w $size(cmp_latch_p_w_um) l $size(cmp_latch_p_l_um)}
    xl2 pmos {d lp g ln s t2 b vdd} {w $size(cmp_latch_p_w_um) l $size(cmp_latch_p_l_um)}
    xo1p pmos {d outp g ln s t2 b vdd} {w $size(logic_p_w_um) l 0.40}
    xo1n nmos {d outp g ln s vss b vss} {w $size(logic_n_w_um) l 0.45}
    xo2p pmos {d outn g lp s t2 b vdd} {w $size(logic_p_w_um) l 0.40}
    xo2n nmos {d outn g lp s vss b vss} {w $size(logic_n_w_um) l 0.45}
}
# telescopic OTA: inverting input vg, reference vr; biases vbn (tail),
# vcn/vcp (cascodes); wide-swing cascoded PMOS mirror
cell ota {vg in vr in out out vbn in vcn in vcp in vdd io vss io} {
    xt nmos {d t  g vbn s vss b vss} {w $size(ota_tail_w_um) l $size(ota_tail_l_um)}
    x1 nmos {d d1 g vr  s t b vss} {w $size(ota_in_w_um) l $size(ota_in_l_um) ng {int(ceil($size(ota_in_w_um)/10.0))}}
    x2 nmos {d d2 g vg  s t b vss} {w $size(ota_in_w_um) l $size(ota_in_l_um) ng {int(ceil($size(ota_in_w_um)/10.0))}}
    x3 nmos {d x1 g vcn s d1 b vss} {w $size(ota_ncas_w_um) l $size(ota_ncas_l_um)}
    x4 nmos {d out g vcn s d2 b vss} {w $size(ota_ncas_w_um) l $size(ota_ncas_l_um)}
    x5 pmos {d x1 g vcp s a1 b vdd} {w $size(ota_pcas_w_um) l $size(ota_pcas_l_um)}
    x6 pmos {d out g vcp s a2 b vdd} {w $size(ota_pcas_w_um) l $size(ota_pcas_l_um)}
    x7 pmos {d a1 g x1 s vdd b vdd} {w $size(ota_pmir_w_um) l $size(ota_pmir_l_um)}
    x8 pmos {d a2 g x1 s vdd b vdd} {w $size(ota_pmir_w_um) l $size(ota_pmir_l_um)}
}
# storage element: the value sits on vs (Cs plus the follower gate of the
# slice) behind one switch from the column write line wl; the same switch
# is the refresh path. Cs bottom to vss. A half-width dummy on vs, on while
# the switch is off (web), takes back the switch's injected charge.
cell store {wl io we in web in vs io vss io} {
    xsw nmos {d wl g we s vs b vss} {w $size(sw_w_um) l $size(sw_l_um)}
    xsd nmos {d vs g web s vs b vss} {w $size(sw_dummy_w_um) l $size(sw_l_um)}
    xcs cap  {top vs bot vss} {w $size(store_side_um) l $size(store_side_um)}
}
# C1 (t1/b1) and C2 (t2/b2) as drawn (layout/c12.tcl): two unit caps each in
# one common-centroid row A B B A, surrounded by dummy caps with both plates
# on vss (strips left/right of the row, top and bottom strips in two halves).
cell c12 {t1 io b1 io t2 io b2 io vss io} {
    xc1a cap {top t1 bot b1} {w $size(c12_unit_um) l $size(c12_unit_um)}
    xc2a cap {top t2 bot b2} {w $size(c12_unit_um) l $size(c12_unit_um)}
    xc2b cap {top t2 bot b2} {w $size(c12_unit_um) l $size(c12_unit_um)}
    xc1b cap {top t1 bot b1} {w $size(c12_unit_um) l $size(c12_unit_um)}
    xdl cap {top vss bot vss} {w $size(c12_dummy_w_um) l $size(c12_unit_um)}
    xdr cap {top vss bot vss} {w $size(c12_dummy_w_um) l $size(c12_unit_um)}
    xdtl cap {top vss bot vss} {w 2*$size(c12_unit_um)+2*$size(c12_gap_um)+$size(c12_dummy_w_um) l $size(c12_dummy_w_um)}
    xdtr cap {top vss bot vss} {w 2*$size(c12_unit_um)+2*$size(c12_gap_um)+$size(c12_dummy_w_um) l $size(c12_dummy_w_um)}
    xdbl cap {top vss bot vss} {w 2*$size(c12_unit_um)+2*$size(c12_gap_um)+$size(c12_dummy_w_um) l $size(c12_dummy_w_um)}
    xdbr cap {top vss bot vss} {w 2*$size(c12_unit_um)+2*$size(c12_gap_um)+$size(c12_dummy_w_um) l $size(c12_dummy_w_um)}
}
# one element of a word: followers, C1/C2 with the operand swap, comparator,
# top-plate steering. Tops go to the word's virtual ground vg or to vref.
# Precharge lifts the bottom plates to vpre (just above the highest follower
# output), not VDD: that charge is most of the word's current.
# The comparator's latch fires in a short clk pulse between p1 and p2, after
# the bottom plates are sampled; its static preamp (biased from vbn) keeps
# the latch's swing off fa/fb. A NAND SR latch (q = fa > fb), strobed by stb
# once the comparator has resolved, holds the decision through p2.
cell slice {va in vs in vg io vref io p1 in p1b in p2 in p2b in preb in clk in stb in vbp in vbn in vpre in vdd io vss io} {
    xfa pmos {d vss g va s fa b vdd} {w $size(fol_w_um)*$size(fol_ng) l $size(fol_l_um) ng $size(fol_ng)}
    xfb pmos {d vss g vs s fb b vdd} {w $size(fol_w_um)*$size(fol_ng) l $size(fol_l_um) ng $size(fol_ng)}
    xia pmos {d fa g vbp s vdd b vdd} {w $size(src_w_um) l $size(src_l_um)}
    xib pmos {d fb g vbp s vdd b vdd} {w $size(src_w_um) l $size(src_l_um)}
    xpa pmos {d fa g preb s vpre b vdd} {w $size(pre_w_um) l $size(pre_l_um)}
    xpb pmos {d fb g preb s vpre b vdd} {w $size(pre_w_um) l $size(pre_l_um)}
    xt1a tg {a b1 b fa en p1 enb p1b vdd vdd vss vss} {}
    xt1b tg {a b1 b fb en p2 enb p2b vdd vdd vss vss} {}
    xt2b tg {a b2 b fb en p1 enb p1b vdd vdd vss vss} {}
    xt2a tg {a b2 b fa en p2 enb p2b vdd vdd vss vss} {}
    xc12 c12 {t1 t1 b1 b1 t2 t2 b2 b2 vss vss} {}
    xcmp cmp {inp fa inn fb clk clk vbn vbn outp cp outn cn vdd vdd vss vss} {}
    xs1 nand2 {a cp b stb y sb vdd vdd vss vss} {}
    xs2 nand2 {a cn b stb y rb vdd vdd vss vss} {}
    xl1 nand2 {a sb b qb y q vdd vdd vss vss} {}
    xl2 nand2 {a rb b q y qb vdd vdd vss vss} {}
    xg1 nor2 {a p2b b qb y s1g vdd vdd vss vss} {}
    xg2 nor2 {a p2b b q y s2g vdd vdd vss vss} {}
    xi1 inv {a s1g y s1r vdd vdd vss vss} {}
    xi2 inv {a s2g y s2r vdd vdd vss vss} {}
    xs1g nmos {d t1 g s1g s vg b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
    xs1r nmos {d t1 g s1r s vref b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
    xs2g nmos {d t2 g s2g s vg b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
    xs2r nmos {d t2 g s2r s vref b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
}
# the single-element differencing cell: slice + OTA + C3 + reset switch
cell absdiff {va in vs in out out vref io p1 in p1b in p2 in p2b in preb in clk in stb in rst in vbp in vpre in vbn in vcn in vcp in vdd io vss io} {
    xs slice {va va vs vs vg vg vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb vbp vbp vbn vbn vpre vpre vdd vdd vss vss} {}
    xo ota {vg vg vr vref out out vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xc3 cap {top vg bot out} {w $size(c3_side_um) l $size(c3_side_um)}
    xr nmos {d vg g rst s out b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
}
# a word's L1 distance: four slices charge-sum on one virtual ground vg into
# one OTA; feedback C3 is absdiff's (C3 ~ Af x C1), so each element's charge
# enters with gain 1 and out = vref + sum |va_i - vs_i| (no per-element OTA)
cell word_l1 {va0 in va1 in va2 in va3 in vs0 in vs1 in vs2 in vs3 in out out vref io p1 in p1b in p2 in p2b in preb in clk in stb in rst in vbp in vpre in vbn in vcn in vcp in vdd io vss io} {
    xs0 slice {va va0 vs vs0 vg vg vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb vbp vbp vbn vbn vpre vpre vdd vdd vss vss} {}
    xs1 slice {va va1 vs vs1 vg vg vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb vbp vbp vbn vbn vpre vpre vdd vdd vss vss} {}
    xs2 slice {va va2 vs vs2 vg vg vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb vbp vbp vbn vbn vpre vpre vdd vdd vss vss} {}
    xs3 slice {va va3 vs vs3 vg vg vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb vbp vbp vbn vbn vpre vpre vdd vdd vss vss} {}
    xo ota {vg vg vr vref out out vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xc3 cap {top vg bot out} {w $size(c3_side_um) l $size(c3_side_um)}
    xr nmos {d vg g rst s out b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
}
# the WTA cell's output NOR (wta): nor2 with a narrow, longer NMOS and a small
# PMOS on input a (the ratioed wb, which in the winner stays at ~0.7 V at
# ff/-40 C): the NMOS bounds the crowbar there, and the pair is a small load
# on wb, which the weak restore PMOS charges in a recovering loser
# (sizing/hand.tcl 6b); input b (rst) as in nor2. Same device and pin names as
# nor2 (layout/wta.tcl).
cell nor2_wta {a in b in y out vdd io vss io} {
    xn1 nmos {d y g a s vss b vss} {w $size(wta_nor_a_w_um) l $size(wta_nor_a_l_um)}
    xn2 nmos {d y g b s vss b vss} {w $size(logic_n_w_um) l 0.45}
    xp1 pmos {d m g a s vdd b vdd} {w $size(wta_nor_p_w_um) l 0.40}
    xp2 pmos {d y g b s m b vdd} {w 2*$size(logic_p_w_um) l 0.40}
}
# winner-take-all, one per word (Lazzaro, input through a shared source line):
# MP1 (gate = word output in = Vref + L1) has its source and n-well on vs,
# shared by the eight words and fed by one tail (wta_tail): the eight MP1
# form one N-input pair, so the tail current divides by exp(-L1/(n Ut)) and
# the smallest L1 takes the most whatever its level (a 20 mV margin is a
# current ratio ~1.8 in weak inversion). MN1 (gate = shared node vc) is
# Lazzaro's T1, MN2 (drain vdd, source vc) the common-drain max selector,
# MN3 (gate vbn) this word's share of the common sink. The largest current
# wins: its vk rises a Vgs of MN2 above vc, every other vk falls to ~0.
# Reset (rst high): xr ties vk to vc, each MN1 a diode carrying its word's
# current: a balanced start, vc preset near where it ends.
# Output: a ratioed stage (restore NMOS xtn, source on vc, against a weak PMOS
# mirror xtp of the follower bias): wb high (VDD) in the losers, low in the
# winner; then the cell's own NOR with rst (nor2_wta): win high for the
# winner, low for the losers and in reset. The winner's wb only falls to vc
# plus xtn's Vds (xtn's source sits on vc, body effect; subthreshold at
# ff/-40 C): 0.71 V there with the minimum-W xtp (1.06 V at W 0.5), above the
# NOR's NMOS threshold, so the NOR's wb input is a narrow, longer NMOS that
# bounds the crowbar it draws in the winner, and a small PMOS, so that wb stays
# a small load for xtp in a recovering near-tie loser (sizing/hand.tcl 6b).
cell wta {in in vs io vc io vr io vbn in vbp in rst in win out vdd io vss io} {
    xp1 pmos {d vk g in s vs b vs} {w $size(wta_p1_w_um) l $size(wta_p1_l_um)}
    xn1 nmos {d vk g vc s vss b vss} {w $size(wta_n1_w_um) l $size(wta_n1_l_um)}
    xn2 nmos {d vdd g vk s vc b vss} {w $size(wta_n2_w_um) l $size(wta_n2_l_um)}
    xn3 nmos {d vc g vbn s vss b vss} {w $size(wta_n3_w_um) l $size(wta_n3_l_um)}
    xr nmos {d vk g rst s vr b vss} {w $size(top_sw_w_um) l $size(top_sw_l_um)}
    xtn nmos {d wb g vk s vc b vss} {w $size(wta_rn_w_um) l $size(wta_rn_l_um)}
    xtp pmos {d wb g vbp s vdd b vdd} {w $size(wta_rp_w_um) l $size(src_l_um)}
    xo nor2_wta {a wb b rst y win vdd vdd vss vss} {}
}
# the WTA's shared tail: one PMOS from VDD into the MP1 source line vs,
# a mirror of the follower bias vbp (one per array)
cell wta_tail {vs io vbp in vdd io} {
    xt pmos {d vs g vbp s vdd b vdd} {w $size(wta_tail_w_um) l $size(src_l_um)}
}
# one word: four stored elements (store) feeding the word's charge-summed L1
# (word_l1); its output d (Vref + L1) drives the word's WTA cell in wta8.
# Search lines s0..s3 and write lines wl0..wl3 run through all words; we
# (from the decoder) writes or refreshes this word's four values; one
# inverter makes web for the four storage dummies.
cell word {s0 in s1 in s2 in s3 in wl0 io wl1 io wl2 io wl3 io we in d out vref io p1 in p1b in p2 in p2b in preb in clk in stb in rst in vbp in vpre in vbn in vcn in vcp in vdd io vss io} {
    xwi inv {a we y web vdd vdd vss vss} {}
    xm0 store {wl wl0 we we web web vs m0 vss vss} {}
    xm1 store {wl wl1 we we web web vs m1 vss vss} {}
    xm2 store {wl wl2 we we web web vs m2 vss vss} {}
    xm3 store {wl wl3 we we web web vs m3 vss vss} {}
    xl word_l1 {va0 s0 va1 s1 va2 s2 va3 s3 vs0 m0 vs1 m1 vs2 m2 vs3 m3 out d vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
}
# the WTA of the array: eight wta cells (one PMOS, three NMOS each) on the
# shared common-drain node vc, the shared MP1 source line vs with its tail,
# and the shared reset node vr
cell wta8 {d0 in d1 in d2 in d3 in d4 in d5 in d6 in d7 in win0 out win1 out win2 out win3 out win4 out win5 out win6 out win7 out wrst in vbn in vbp in vdd io vss io} {
    xt wta_tail {vs vs vbp vbp vdd vdd} {}
    xk0 wta {in d0 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win0 vdd vdd vss vss} {}
    xk1 wta {in d1 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win1 vdd vdd vss vss} {}
    xk2 wta {in d2 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win2 vdd vdd vss vss} {}
    xk3 wta {in d3 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win3 vdd vdd vss vss} {}
    xk4 wta {in d4 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win4 vdd vdd vss vss} {}
    xk5 wta {in d5 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win5 vdd vdd vss vss} {}
    xk6 wta {in d6 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win6 vdd vdd vss vss} {}
    xk7 wta {in d7 vs vs vc vc vr vr vbn vbn vbp vbp rst wrst win win7 vdd vdd vss vss} {}
}
# word-address decoder (seed 001's idea, static CMOS): we_i = wen AND
# (address == i); the four low-address NANDs and two high-address NANDs are
# shared, one NOR per word
cell dec3to8 {a0 in a1 in a2 in wen in we0 out we1 out we2 out we3 out we4 out we5 out we6 out we7 out vdd io vss io} {
    xi0 inv {a a0 y a0b vdd vdd vss vss} {}
    xi1 inv {a a1 y a1b vdd vdd vss vss} {}
    xi2 inv {a a2 y a2b vdd vdd vss vss} {}
    xl0 nand2 {a a1b b a0b y l0 vdd vdd vss vss} {}
    xl1 nand2 {a a1b b a0 y l1 vdd vdd vss vss} {}
    xl2 nand2 {a a1 b a0b y l2 vdd vdd vss vss} {}
    xl3 nand2 {a a1 b a0 y l3 vdd vdd vss vss} {}
    xh0 nand2 {a a2b b wen y h0 vdd vdd vss vss} {}
    xh1 nand2 {a a2 b wen y h1 vdd vdd vss vss} {}
    xw0 nor2 {a l0 b h0 y we0 vdd vdd vss vss} {}
    xw1 nor2 {a l1 b h0 y we1 vdd vdd vss vss} {}
    xw2 nor2 {a l2 b h0 y we2 vdd vdd vss vss} {}
    xw3 nor2 {a l3 b h0 y we3 vdd vdd vss vss} {}
    xw4 nor2 {a l0 b h1 y we4 vdd vdd vss vss} {}
    xw5 nor2 {a l1 b h1 y we5 vdd vdd vss vss} {}
    xw6 nor2 {a l2 b h1 y we6 vdd vdd vss vss} {}
    xw7 nor2 {a l3 b h1 y we7 vdd vdd vss vss} {}
}
# winner-address encoder (seed 001's idea, static CMOS): y = index of the
# one-hot win line, valid = any win high (y = 000 with valid low: no winner)
cell enc8to3 {w0 in w1 in w2 in w3 in w4 in w5 in w6 in w7 in y0 out y1 out y2 out valid out vdd io vss io} {
    xa nor2 {a w1 b w3 y n13 vdd vdd vss vss} {}
    xb nor2 {a w5 b w7 y n57 vdd vdd vss vss} {}
    xy0 nand2 {a n13 b n57 y y0 vdd vdd vss vss} {}
    xc nor2 {a w2 b w3 y n23 vdd vdd vss vss} {}
    xd nor2 {a w6 b w7 y n67 vdd vdd vss vss} {}
    xy1 nand2 {a n23 b n67 y y1 vdd vdd vss vss} {}
    xe nor2 {a w4 b w5 y n45 vdd vdd vss vss} {}
    xy2 nand2 {a n45 b n67 y y2 vdd vdd vss vss} {}
    xf nor2 {a w0 b w1 y n01 vdd vdd vss vss} {}
    xlo nand2 {a n01 b n23 y lo vdd vdd vss vss} {}
    xv nor2 {a lo b y2 y vb vdd vdd vss vss} {}
    xvi inv {a vb y valid vdd vdd vss vss} {}
}
# the 8 x 4 array: eight words on shared search and write lines, the WTA
# (wta8), the write decoder and the winner encoder.
# Phases and bias references come from outside (the benches' sources).
cell array8x4 {s0 in s1 in s2 in s3 in wl0 io wl1 io wl2 io wl3 io a0 in a1 in a2 in wen in win0 out win1 out win2 out win3 out win4 out win5 out win6 out win7 out y0 out y1 out y2 out valid out vref io p1 in p1b in p2 in p2b in preb in clk in stb in rst in wrst in vbp in vpre in vbn in vcn in vcp in vdd io vss io} {
    xdec dec3to8 {a0 a0 a1 a1 a2 a2 wen wen we0 we0 we1 we1 we2 we2 we3 we3 we4 we4 we5 we5 we6 we6 we7 we7 vdd vdd vss vss} {}
    xw0 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we0 d d0 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw1 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we1 d d1 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw2 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we2 d d2 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw3 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we3 d d3 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw4 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we4 d d4 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw5 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we5 d d5 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw6 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we6 d d6 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xw7 word {s0 s0 s1 s1 s2 s2 s3 s3 wl0 wl0 wl1 wl1 wl2 wl2 wl3 wl3 we we7 d d7 vref vref p1 p1 p1b p1b p2 p2 p2b p2b preb preb clk clk stb stb rst rst vbp vbp vpre vpre vbn vbn vcn vcn vcp vcp vdd vdd vss vss} {}
    xwta wta8 {d0 d0 d1 d1 d2 d2 d3 d3 d4 d4 d5 d5 d6 d6 d7 d7 win0 win0 win1 win1 win2 win2 win3 win3 win4 win4 win5 win5 win6 win6 win7 win7 wrst wrst vbn vbn vbp vbp vdd vdd vss vss} {}
    xenc enc8to3 {w0 win0 w1 win1 w2 win2 w3 win3 w4 win4 w5 win5 w6 win6 w7 win7 y0 y0 y1 y1 y2 y2 valid valid vdd vdd vss vss} {}
}
