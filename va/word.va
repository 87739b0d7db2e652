// Behavioural view of the word's charge-summed L1 (xschem cell `word_l1`), same pins in
// the same order: va0..va3 (search, follower gates) vs0..vs3 (stored) out vref p1 p1b p2
// p2b preb clk stb rst vbp vpre vbn vcn vcp vdd vss. Module km_word. Parameters: va/params.inc
// written by scripts/fit.tcl from the transistor word_l1 bench; the defaults below only
// make the model compile.
//
// What it reproduces: out at the end of the integrate phase p2 relative to the reset level
// (out = vref while rst is high), from the operands held when p1 falls. The stored operand
// is seen shifted by the search phases' kick on the storage node (Cs + the follower gate;
// the transistor word sees it, an ideal source would not): b_i = vs_i + kb0 + kb1*(vs_i - vmid).
// Each element i contributes the differencing cell's polynomial in its own operands (same
// basis as km_absdiff), the word adds one offset:
//   u = off + sum_i [ gain*|d_i| + k2*|d_i|^2 + k3*|d_i|^3 + km*m_i*|d_i| + kmm*m_i^2 + kma*d_i ]
//   d_i = a_i - b_i, m_i = (a_i + b_i)/2 - vmid
// and the output stage limits it smoothly at ceiling (out - vref <= umax, knee width uw):
//   out - vref = umax - uw*ln(1 + exp((umax - u)/uw))
// Not reproduced either: the coupling between the words of the transistor array (a word's
// output depends on what the other words carry, by 10-50 mV; docs/measurement-note.md).
// Continuous (no events): sampling is a smooth switch into internal nodes (tau_s while p1
// is high), integration a smooth switch of the output node towards its target (tau_i while
// p2 is high), reset pulls the output to vref (tau_i while rst is high).
// Not reproduced: the waveform inside a phase, the comparators below their resolved
// difference, kT/C noise, mismatch, supply current, kickback into the operand nodes (the
// inputs draw no current), bias and phase-timing dependence (p1b p2b preb clk stb vbp vpre
// vbn vcn vcp are accepted and ignored).
`include "disciplines.vams"

module km_word(va0, va1, va2, va3, vs0, vs1, vs2, vs3, out, vref, p1, p1b, p2, p2b, preb,
               clk, stb, rst, vbp, vpre, vbn, vcn, vcp, vdd, vss);
    input va0, va1, va2, va3, vs0, vs1, vs2, vs3, p1, p1b, p2, p2b, preb, clk, stb, rst,
          vbp, vpre, vbn, vcn, vcp;
    inout vref, vdd, vss;
    output out;
    electrical va0, va1, va2, va3, vs0, vs1, vs2, vs3, out, vref, p1, p1b, p2, p2b, preb,
               clk, stb, rst, vbp, vpre, vbn, vcn, vcp, vdd, vss,
               sa0, sa1, sa2, sa3, sb0, sb1, sb2, sb3, o;

    parameter real off = 0;
    parameter real gain = 1.0;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real km = 0;
    parameter real kmm = 0;
    parameter real kma = 0;
    parameter real vmid = 0.9;
    parameter real kb0 = 0;
    parameter real kb1 = 0;
    parameter real q2 = 0;
    parameter real q3 = 0;
    parameter real smax = 1.5 from (0:inf);
    parameter real umax = 1.5;
    parameter real uw = 0.01 from (0:inf);
    parameter real eps = 1e-4 from (0:inf);
    parameter real tau_s = 1e-9 from (0:inf);
    parameter real tau_i = 1e-9 from (0:inf);
    parameter real sw_th = 1.65;
    parameter real sw_s = 0.05 from (0:inf);
    parameter real cn = 1e-13 from (0:inf);

    real s1, s2, sr, u, y, go, gs, z, sa, sc;

    analog function real elem;   // one element's contribution
        input a, b0, gain, k2, k3, km, kmm, kma, vmid, eps, kb0, kb1;
        real a, b0, gain, k2, k3, km, kmm, kma, vmid, eps, kb0, kb1, b, d, ad, m;
        begin
            b = b0 + kb0 + kb1*(b0 - vmid);
            d = a - b;
            ad = d*d/sqrt(d*d + eps*eps);
            m = 0.5*(a + b) - vmid;
            elem = gain*ad + k2*ad*ad + k3*ad*ad*ad + km*m*ad + kmm*m*m + kma*d;
        end
    endfunction

    analog function real absd;  // one element's |d| as elem sees it (kicked stored operand)
        input a, b0, vmid, eps, kb0, kb1;
        real a, b0, vmid, eps, kb0, kb1, d;
        begin
            d = a - (b0 + kb0 + kb1*(b0 - vmid));
            absd = d*d/sqrt(d*d + eps*eps);
        end
    endfunction

    analog begin
        s1 = 0.5*(1 + tanh((V(p1, vss) - sw_th)/sw_s));
        s2 = 0.5*(1 + tanh((V(p2, vss) - sw_th)/sw_s));
        sr = 0.5*(1 + tanh((V(rst, vss) - sw_th)/sw_s));
        gs = cn/tau_s;
        // sample-and-hold of each operand (the inputs are not loaded)
        I(sa0, vss) <+ cn*ddt(V(sa0, vss)) + gs*(s1*(V(sa0, vss) - V(va0, vss)) + 1e-9*V(sa0, vss));
        I(sa1, vss) <+ cn*ddt(V(sa1, vss)) + gs*(s1*(V(sa1, vss) - V(va1, vss)) + 1e-9*V(sa1, vss));
        I(sa2, vss) <+ cn*ddt(V(sa2, vss)) + gs*(s1*(V(sa2, vss) - V(va2, vss)) + 1e-9*V(sa2, vss));
        I(sa3, vss) <+ cn*ddt(V(sa3, vss)) + gs*(s1*(V(sa3, vss) - V(va3, vss)) + 1e-9*V(sa3, vss));
        I(sb0, vss) <+ cn*ddt(V(sb0, vss)) + gs*(s1*(V(sb0, vss) - V(vs0, vss)) + 1e-9*V(sb0, vss));
        I(sb1, vss) <+ cn*ddt(V(sb1, vss)) + gs*(s1*(V(sb1, vss) - V(vs1, vss)) + 1e-9*V(sb1, vss));
        I(sb2, vss) <+ cn*ddt(V(sb2, vss)) + gs*(s1*(V(sb2, vss) - V(vs2, vss)) + 1e-9*V(sb2, vss));
        I(sb3, vss) <+ cn*ddt(V(sb3, vss)) + gs*(s1*(V(sb3, vss) - V(vs3, vss)) + 1e-9*V(sb3, vss));
        u = off + elem(V(sa0, vss), V(sb0, vss), gain, k2, k3, km, kmm, kma, vmid, eps, kb0, kb1)
                + elem(V(sa1, vss), V(sb1, vss), gain, k2, k3, km, kmm, kma, vmid, eps, kb0, kb1)
                + elem(V(sa2, vss), V(sb2, vss), gain, k2, k3, km, kmm, kma, vmid, eps, kb0, kb1)
                + elem(V(sa3, vss), V(sb3, vss), gain, k2, k3, km, kmm, kma, vmid, eps, kb0, kb1);
        // smooth ceiling of the output stage
        // word terms in the sum of |d| (the word amplifier's compression), sum clamped
        // smoothly at smax
        sa = absd(V(sa0, vss), V(sb0, vss), vmid, eps, kb0, kb1) + absd(V(sa1, vss), V(sb1, vss), vmid, eps, kb0, kb1)
           + absd(V(sa2, vss), V(sb2, vss), vmid, eps, kb0, kb1) + absd(V(sa3, vss), V(sb3, vss), vmid, eps, kb0, kb1);
        z = (sa - smax)/uw;
        if (z > 30) sc = smax;
        else if (z < -30) sc = sa;
        else sc = sa - uw*ln(1 + exp(z));
        u = u + q2*sc*sc + q3*sc*sc*sc;
        z = (umax - u)/uw;
        if (z > 30) y = u;
        else if (z < -30) y = umax;
        else y = umax - uw*ln(1 + exp(z));
        go = cn/tau_i;
        I(o, vss) <+ cn*ddt(V(o, vss)) + go*(s2*(V(o, vss) - V(vref, vss) - y)
                     + sr*(V(o, vss) - V(vref, vss)) + 1e-9*(V(o, vss) - V(vref, vss)));
        V(out, vss) <+ V(o, vss);
    end
endmodule
