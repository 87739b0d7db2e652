// Behavioural view of the winner-address encoder (xschem cell enc8to3, same pins in the
// same order): y = index of the high win line, valid = any win line high. Module km_enc.
// Smooth logic (inputs through a tanh at sw_th, width sw_s; outputs a soft min(1, sum)
// of the selected lines times vdd), no events, no gate delay.
`include "disciplines.vams"

module km_enc(w0, w1, w2, w3, w4, w5, w6, w7, y0, y1, y2, valid, vdd, vss);
    input w0, w1, w2, w3, w4, w5, w6, w7;
    output y0, y1, y2, valid;
    inout vdd, vss;
    electrical w0, w1, w2, w3, w4, w5, w6, w7, y0, y1, y2, valid, vdd, vss;
    parameter real sw_th = 1.65;
    parameter real sw_s = 0.05 from (0:inf);
    real b0, b1, b2, b3, b4, b5, b6, b7, vd;
    analog function real sat1;    // smooth min(x, 1)
        input x;
        real x, z;
        begin
            z = (1 - x)/0.02;
            if (z > 30) sat1 = x;
            else if (z < -30) sat1 = 1;
            else sat1 = 1 - 0.02*ln(1 + exp(z));
        end
    endfunction
    analog begin
        vd = V(vdd, vss);
        b0 = 0.5*(1 + tanh((V(w0, vss) - sw_th)/sw_s)); b1 = 0.5*(1 + tanh((V(w1, vss) - sw_th)/sw_s));
        b2 = 0.5*(1 + tanh((V(w2, vss) - sw_th)/sw_s)); b3 = 0.5*(1 + tanh((V(w3, vss) - sw_th)/sw_s));
        b4 = 0.5*(1 + tanh((V(w4, vss) - sw_th)/sw_s)); b5 = 0.5*(1 + tanh((V(w5, vss) - sw_th)/sw_s));
        b6 = 0.5*(1 + tanh((V(w6, vss) - sw_th)/sw_s)); b7 = 0.5*(1 + tanh((V(w7, vss) - sw_th)/sw_s));
        V(y0, vss) <+ vd*sat1(b1 + b3 + b5 + b7);
        V(y1, vss) <+ vd*sat1(b2 + b3 + b6 + b7);
        V(y2, vss) <+ vd*sat1(b4 + b5 + b6 + b7);
        V(valid, vss) <+ vd*sat1(b0 + b1 + b2 + b3 + b4 + b5 + b6 + b7);
    end
endmodule
