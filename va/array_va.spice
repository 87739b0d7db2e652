* Behavioural view of the 8x4 array (xschem cell array8x4) and of its cells, each subckt
* with the pins, in order, of the xschem cell of the same name (checked by scripts/va_lib.tcl
* va::check_pins_array): word_l1 = km_word (va/word.va); word = four `store` (km_store, wrapper
* in va/cells_va.spice) + word_l1; wta8 = km_wta8 (va/wta.va); dec3to8 = km_dec (va/dec.va);
* enc8to3 = km_enc (va/enc.va); array8x4 = the schematic's instances (xdec, xw0..xw7, xwta,
* xenc) with these, so node names match the schematic netlist (storage nodes xa.xxw<w>.m<k>,
* word outputs d0..d7). Parameters: va/params.inc (make fit): include it and
* va/cells_va.spice first. OSDI: build/va/*.osdi (make va).
.subckt word_l1 va0 va1 va2 va3 vs0 vs1 vs2 vs3 out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss
Nw va0 va1 va2 va3 vs0 vs1 vs2 vs3 out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss km_word_m
.model km_word_m km_word off={km_wd_off} gain={km_wd_gain} k2={km_wd_k2} k3={km_wd_k3} km={km_wd_km}
+ kmm={km_wd_kmm} kma={km_wd_kma} kb0={km_wd_kb0} kb1={km_wd_kb1} q2={km_wd_q2} q3={km_wd_q3} smax={km_wd_smax} vmid={km_ad_vmid} umax={km_wd_umax} uw={km_wd_uw}
+ tau_s={km_ad_tau_s} tau_i={km_ad_tau_i} sw_th={km_sw_th} sw_s={km_sw_s}
.ends word_l1

.subckt word s0 s1 s2 s3 wl0 wl1 wl2 wl3 we d vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss
xxm0 wl0 we web m0 vss store
xxm1 wl1 we web m1 vss store
xxm2 wl2 we web m2 vss store
xxm3 wl3 we web m3 vss store
xxl s0 s1 s2 s3 m0 m1 m2 m3 d vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word_l1
.ends word

.subckt wta8 d0 d1 d2 d3 d4 d5 d6 d7 win0 win1 win2 win3 win4 win5 win6 win7 wrst vbn vbp vdd vss
Nw d0 d1 d2 d3 d4 d5 d6 d7 win0 win1 win2 win3 win4 win5 win6 win7 wrst vbn vbp vdd vss km_wta8_m
.model km_wta8_m km_wta8 res={km_wta_res} wres={km_wta_wres} tau={km_wta_tau} sw_th={km_sw_th} sw_s={km_sw_s}
.ends wta8

.subckt dec3to8 a0 a1 a2 wen we0 we1 we2 we3 we4 we5 we6 we7 vdd vss
Nd a0 a1 a2 wen we0 we1 we2 we3 we4 we5 we6 we7 vdd vss km_dec_m
.model km_dec_m km_dec sw_th={km_sw_th} sw_s={km_sw_s}
.ends dec3to8

.subckt enc8to3 w0 w1 w2 w3 w4 w5 w6 w7 y0 y1 y2 valid vdd vss
Ne w0 w1 w2 w3 w4 w5 w6 w7 y0 y1 y2 valid vdd vss km_enc_m
.model km_enc_m km_enc sw_th={km_sw_th} sw_s={km_sw_s}
.ends enc8to3

.subckt array8x4 s0 s1 s2 s3 wl0 wl1 wl2 wl3 a0 a1 a2 wen win0 win1 win2 win3 win4 win5 win6 win7 y0 y1 y2 valid vref p1 p1b p2 p2b preb clk stb rst wrst vbp vpre vbn vcn vcp vdd vss
xxdec a0 a1 a2 wen we0 we1 we2 we3 we4 we5 we6 we7 vdd vss dec3to8
xxw0 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we0 d0 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw1 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we1 d1 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw2 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we2 d2 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw3 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we3 d3 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw4 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we4 d4 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw5 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we5 d5 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw6 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we6 d6 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxw7 s0 s1 s2 s3 wl0 wl1 wl2 wl3 we7 d7 vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss word
xxwta d0 d1 d2 d3 d4 d5 d6 d7 win0 win1 win2 win3 win4 win5 win6 win7 wrst vbn vbp vdd vss wta8
xxenc win0 win1 win2 win3 win4 win5 win6 win7 y0 y1 y2 valid vdd vss enc8to3
.ends array8x4
