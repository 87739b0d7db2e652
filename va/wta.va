// Behavioural view of the array's winner-take-all (xschem cell wta8: eight wta cells and
// their tail), same pins in the same order: d0..d7 (word outputs, the smallest wins)
// win0..win7 wrst vbn vbp vdd vss (vbn, vbp accepted and ignored). Module km_wta8.
// Parameters: va/params.inc written by scripts/fit.tcl from the transistor wta_resolution
// bench decks; the defaults below only make the model compile.
//
// Continuous competition (no events): the lead of word i is
//   lead_i = min_{j != i} in_j - in_i   (> 0 only for the smallest input)
// its target 0.5*(1 + tanh((lead_i - res)/(2*wres))): a word wins once it leads every other
// word by the resolution res (width wres; both fitted from the DC winner level against the
// margin). A state node q_i follows the target with time constant tau while rst is low and
// is held at 0 while rst is high; win_i = vdd*sigma((q_i - 1/2)/qw)*(1 - s(rst)), so win_i
// crosses VDD/2 a time tau*ln2 after release for a clear winner (tau fitted from the
// bench's decision time).
// Not reproduced: the WTA's input-level dependence of the resolution and the decision time
// (one value each; residuals in docs/fit.md), mismatch, the load on the word outputs, a
// tie between identical inputs (the transistor breaks it by its own asymmetry; the model
// gives no winner), the bias pins, supply current.
`include "disciplines.vams"

module km_wta8(in0, in1, in2, in3, in4, in5, in6, in7,
               win0, win1, win2, win3, win4, win5, win6, win7, rst, vbn, vbp, vdd, vss);
    input in0, in1, in2, in3, in4, in5, in6, in7, rst, vbn, vbp;
    output win0, win1, win2, win3, win4, win5, win6, win7;
    inout vdd, vss;
    electrical in0, in1, in2, in3, in4, in5, in6, in7, rst, vbn, vbp,
               win0, win1, win2, win3, win4, win5, win6, win7, vdd, vss,
               q0, q1, q2, q3, q4, q5, q6, q7;

    parameter real res = 0.001;
    parameter real wres = 0.001 from (0:inf);
    parameter real tau = 1e-8 from (0:inf);
    parameter real qw = 0.02 from (0:inf);
    parameter real sw_th = 1.65;
    parameter real sw_s = 0.05 from (0:inf);
    parameter real cn = 1e-13 from (0:inf);

    real x0, x1, x2, x3, x4, x5, x6, x7, m1, m2, sr, vd, g;
    real w0, w1, w2, w3, w4, w5, w6, w7;

    analog function real tgt;     // target of word x given the two smallest inputs
        input x, m1, m2, res, wres;
        real x, m1, m2, res, wres, lead;
        begin
            lead = ((x <= m1) ? m2 : m1) - x;
            tgt = 0.5*(1 + tanh((lead - res)/(2*wres)));
        end
    endfunction
    analog function real sig;
        input x, w;
        real x, w;
        begin
            sig = 0.5*(1 + tanh(x/w));
        end
    endfunction
    // the two smallest of the eight inputs
    analog function real min2;
        input a0, a1, a2, a3, a4, a5, a6, a7, which;
        real a0, a1, a2, a3, a4, a5, a6, a7, which, p, r;
        begin
            p = 1e9; r = 1e9;
            if (a0 < p) begin r = p; p = a0; end else if (a0 < r) r = a0;
            if (a1 < p) begin r = p; p = a1; end else if (a1 < r) r = a1;
            if (a2 < p) begin r = p; p = a2; end else if (a2 < r) r = a2;
            if (a3 < p) begin r = p; p = a3; end else if (a3 < r) r = a3;
            if (a4 < p) begin r = p; p = a4; end else if (a4 < r) r = a4;
            if (a5 < p) begin r = p; p = a5; end else if (a5 < r) r = a5;
            if (a6 < p) begin r = p; p = a6; end else if (a6 < r) r = a6;
            if (a7 < p) begin r = p; p = a7; end else if (a7 < r) r = a7;
            min2 = (which < 0.5) ? p : r;
        end
    endfunction

    analog begin
        vd = V(vdd, vss);
        sr = 0.5*(1 + tanh((V(rst, vss) - sw_th)/sw_s));
        x0 = V(in0, vss); x1 = V(in1, vss); x2 = V(in2, vss); x3 = V(in3, vss);
        x4 = V(in4, vss); x5 = V(in5, vss); x6 = V(in6, vss); x7 = V(in7, vss);
        m1 = min2(x0, x1, x2, x3, x4, x5, x6, x7, 0);
        m2 = min2(x0, x1, x2, x3, x4, x5, x6, x7, 1);
        g = cn/tau;
        I(q0, vss) <+ cn*ddt(V(q0, vss)) + g*((1 - sr)*(V(q0, vss) - tgt(x0, m1, m2, res, wres)) + sr*V(q0, vss) + 1e-9*V(q0, vss));
        I(q1, vss) <+ cn*ddt(V(q1, vss)) + g*((1 - sr)*(V(q1, vss) - tgt(x1, m1, m2, res, wres)) + sr*V(q1, vss) + 1e-9*V(q1, vss));
        I(q2, vss) <+ cn*ddt(V(q2, vss)) + g*((1 - sr)*(V(q2, vss) - tgt(x2, m1, m2, res, wres)) + sr*V(q2, vss) + 1e-9*V(q2, vss));
        I(q3, vss) <+ cn*ddt(V(q3, vss)) + g*((1 - sr)*(V(q3, vss) - tgt(x3, m1, m2, res, wres)) + sr*V(q3, vss) + 1e-9*V(q3, vss));
        I(q4, vss) <+ cn*ddt(V(q4, vss)) + g*((1 - sr)*(V(q4, vss) - tgt(x4, m1, m2, res, wres)) + sr*V(q4, vss) + 1e-9*V(q4, vss));
        I(q5, vss) <+ cn*ddt(V(q5, vss)) + g*((1 - sr)*(V(q5, vss) - tgt(x5, m1, m2, res, wres)) + sr*V(q5, vss) + 1e-9*V(q5, vss));
        I(q6, vss) <+ cn*ddt(V(q6, vss)) + g*((1 - sr)*(V(q6, vss) - tgt(x6, m1, m2, res, wres)) + sr*V(q6, vss) + 1e-9*V(q6, vss));
        I(q7, vss) <+ cn*ddt(V(q7, vss)) + g*((1 - sr)*(V(q7, vss) - tgt(x7, m1, m2, res, wres)) + sr*V(q7, vss) + 1e-9*V(q7, vss));
        w0 = (1 - sr)*sig(V(q0, vss) - 0.5, qw); w1 = (1 - sr)*sig(V(q1, vss) - 0.5, qw);
        w2 = (1 - sr)*sig(V(q2, vss) - 0.5, qw); w3 = (1 - sr)*sig(V(q3, vss) - 0.5, qw);
        w4 = (1 - sr)*sig(V(q4, vss) - 0.5, qw); w5 = (1 - sr)*sig(V(q5, vss) - 0.5, qw);
        w6 = (1 - sr)*sig(V(q6, vss) - 0.5, qw); w7 = (1 - sr)*sig(V(q7, vss) - 0.5, qw);
        V(win0, vss) <+ vd*w0; V(win1, vss) <+ vd*w1; V(win2, vss) <+ vd*w2; V(win3, vss) <+ vd*w3;
        V(win4, vss) <+ vd*w4; V(win5, vss) <+ vd*w5; V(win6, vss) <+ vd*w6; V(win7, vss) <+ vd*w7;
    end
endmodule
