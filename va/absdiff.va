// Behavioural view of the differencing cell (xschem cell `absdiff`), same pins in the
// same order: va vs out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss.
// Module name km_absdiff. Parameters: va/params*.inc written by scripts/fit.tcl; the
// defaults below only make the model compile.
//
// What it reproduces: the output at the end of the integrate phase p2, relative to
// the reset level (out = vref while rst is high), as a function of the operands held at
// the end of the sample phase p1:
//   out = vref + off + gain*|d| + k2*|d|^2 + k3*|d|^3 + km*m*|d| + kmm*m^2 + kma*(a-b)
//   d = a - b, m = (a + b)/2 - vmid  (a, b: va, vs sampled when p1 falls)
// Operands above the validity limit vmax are clipped (softly, width vclip_w, knee
// 5 widths above vmax):
// the PMOS follower runs out of headroom there; the flag pin the cell lacks is replaced
// by the clip (and docs/fit.md). The output is smoothly limited to vss..vdd.
// Continuous: sampling is a smooth switch into an internal node (time constant
// tau_s while p1 is high), integration is a smooth switch of the output node towards
// its target (tau_i while p2 is high), reset pulls the output node to vref (tau_i while
// rst is high). Not reproduced: the output waveform inside a phase, the comparator's
// decision below the resolved difference (|d| < ~10 mV), kT/C noise, mismatch,
// supply current, charge kicked back into va/vs (the inputs draw no current), the
// dependence on the phase timing and on the bias pins (vbp vpre vbn vcn vcp, p1b p2b
// preb clk stb are accepted and ignored).
`include "disciplines.vams"

module km_absdiff(va, vs, out, vref, p1, p1b, p2, p2b, preb, clk, stb, rst,
                  vbp, vpre, vbn, vcn, vcp, vdd, vss);
    input va, vs, p1, p1b, p2, p2b, preb, clk, stb, rst, vbp, vpre, vbn, vcn, vcp;
    inout vref, vdd, vss;
    output out;
    electrical va, vs, out, vref, p1, p1b, p2, p2b, preb, clk, stb, rst,
               vbp, vpre, vbn, vcn, vcp, vdd, vss, sa, sb, o;

    parameter real gain = 1.0;
    parameter real off = 0;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real km = 0;
    parameter real kmm = 0;
    parameter real kma = 0;
    parameter real vmid = 0.9;
    parameter real vmax = 1.5;
    parameter real vclip_w = 0.01 from (0:inf);
    parameter real eps = 1e-4 from (0:inf);
    parameter real tau_s = 1e-9 from (0:inf);
    parameter real tau_i = 1e-9 from (0:inf);
    parameter real sw_s = 0.05 from (0:inf);
    parameter real cn = 1e-13 from (0:inf);

    real vd, s1, s2, sr, a, b, d, ad, m, y, vo, go;

    analog function real sclip;   // smooth min(x, hi)
        input x, hi, w;
        real x, hi, w, z;
        begin
            z = (hi - x)/w;
            if (z > 30) sclip = x;
            else if (z < -30) sclip = hi;
            else sclip = hi - w*ln(1 + exp(z));
        end
    endfunction

    analog begin
        vd = V(vdd, vss);
        s1 = 0.5*(1 + tanh((V(p1, vss) - 0.5*vd)/sw_s));
        s2 = 0.5*(1 + tanh((V(p2, vss) - 0.5*vd)/sw_s));
        sr = 0.5*(1 + tanh((V(rst, vss) - 0.5*vd)/sw_s));
        // sample-and-hold of each operand: transconductance, the inputs are not loaded
        I(sa, vss) <+ cn*ddt(V(sa, vss)) + (cn/tau_s)*(s1*(V(sa, vss) - V(va, vss)) + 1e-9*V(sa, vss));
        I(sb, vss) <+ cn*ddt(V(sb, vss)) + (cn/tau_s)*(s1*(V(sb, vss) - V(vs, vss)) + 1e-9*V(sb, vss));
        // knee 5 widths above vmax: an operand at vmax moves by < 0.01 widths
        a = sclip(V(sa, vss), vmax + 5*vclip_w, vclip_w);
        b = sclip(V(sb, vss), vmax + 5*vclip_w, vclip_w);
        d = a - b;
        // smooth |d|: 0 at d = 0, |d| - eps^2/(2|d|) for |d| >> eps
        ad = d*d/sqrt(d*d + eps*eps);
        m = 0.5*(a + b) - vmid;
        y = V(vref, vss) + off + gain*ad + k2*ad*ad + k3*ad*ad*ad + km*m*ad + kmm*m*m + kma*d;
        go = cn/tau_i;
        I(o, vss) <+ cn*ddt(V(o, vss)) + go*(s2*(V(o, vss) - y) + sr*(V(o, vss) - V(vref, vss))
                     + 1e-9*(V(o, vss) - V(vref, vss)));
        // output limited to the rails (smooth), ideal source
        vo = sclip(V(o, vss), vd, vclip_w);
        vo = -sclip(-vo, 0, vclip_w);
        V(out, vss) <+ vo;
    end
endmodule
