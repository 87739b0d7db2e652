// Behavioural view of the write-address decoder (xschem cell dec3to8, same pins in the
// same order): we_k = vdd when wen is high and a2a1a0 = k, else 0. Module km_dec.
// Smooth logic (threshold sw_th, width sw_s: va/params.inc, derived from the supply in
// scripts/fit.tcl), no events, no gate delay.
`include "disciplines.vams"

module km_dec(a0, a1, a2, wen, we0, we1, we2, we3, we4, we5, we6, we7, vdd, vss);
    input a0, a1, a2, wen;
    output we0, we1, we2, we3, we4, we5, we6, we7;
    inout vdd, vss;
    electrical a0, a1, a2, wen, we0, we1, we2, we3, we4, we5, we6, we7, vdd, vss;
    parameter real sw_th = 1.65;
    parameter real sw_s = 0.05 from (0:inf);
    real b0, b1, b2, e, vd;
    analog begin
        vd = V(vdd, vss);
        b0 = 0.5*(1 + tanh((V(a0, vss) - sw_th)/sw_s));
        b1 = 0.5*(1 + tanh((V(a1, vss) - sw_th)/sw_s));
        b2 = 0.5*(1 + tanh((V(a2, vss) - sw_th)/sw_s));
        e = vd*0.5*(1 + tanh((V(wen, vss) - sw_th)/sw_s));
        V(we0, vss) <+ e*(1 - b2)*(1 - b1)*(1 - b0);
        V(we1, vss) <+ e*(1 - b2)*(1 - b1)*b0;
        V(we2, vss) <+ e*(1 - b2)*b1*(1 - b0);
        V(we3, vss) <+ e*(1 - b2)*b1*b0;
        V(we4, vss) <+ e*b2*(1 - b1)*(1 - b0);
        V(we5, vss) <+ e*b2*(1 - b1)*b0;
        V(we6, vss) <+ e*b2*b1*(1 - b0);
        V(we7, vss) <+ e*b2*b1*b0;
    end
endmodule
