// Behavioural view of the storage element (xschem cell `store`, pins wl we vs vss).
// Module name km_store (not a SPICE model type). Parameters: va/params*.inc,
// written by scripts/fit.tcl from the transistor benches; the defaults below
// are placeholders that make the model compile, never the fitted values.
//
// Internal hold node h (capacitance c_hold) is charged from wl through a smooth
// switch (we above we_th) of conductance g0 + g1*V(h), V(h) clamped to the fitted
// levels vlo..vhi: the track phase with a finite on-resistance. With we low the node holds; it drifts at the droop rate
// r(V, T) = r0(T) + r1(T)*V (V/s). The output vs is V(h) + ped(V, T)*(1 - s(we)) through
// 1 S (an ideal source for the loads it sees), ped = p0(T) + p1(T)*V: the charge-injection
// pedestal appears when the switch opens. Coefficients are tabulated at three temperatures
// (t1 < t2 < t3, degC) and interpolated linearly in $temperature (held flat outside).
// The droop acts in time-domain analyses only (it is a rate; in the operating point h
// sits at 0 V with the switch open, as an uninitialised store, unless a bench's .ic on vs
// sets it; with we high it is wl).
// Continuous: no events, no @(cross).
`include "disciplines.vams"
`include "constants.vams"

module km_store(wl, we, vs, vss);
    inout wl, vs, vss;
    input we;
    electrical wl, we, vs, vss, h;

    parameter real c_hold = 1e-12 from (0:inf);
    parameter real g0 = 1e-5;
    parameter real g1 = 0;
    parameter real vlo = 0.3;
    parameter real vhi = 1.5;
    parameter real we_th = 1.65;
    parameter real we_s = 0.05 from (0:inf);
    parameter real gout = 1.0 from (0:inf);
    parameter real gtie = 1e-6 from (0:inf);
    parameter real t1 = -40;
    parameter real t2 = 27;
    parameter real t3 = 85;
    parameter real p0_1 = 0; parameter real p0_2 = 0; parameter real p0_3 = 0;
    parameter real p1_1 = 0; parameter real p1_2 = 0; parameter real p1_3 = 0;
    parameter real r0_1 = 0; parameter real r0_2 = 0; parameter real r0_3 = 0;
    parameter real r1_1 = 0; parameter real r1_2 = 0; parameter real r1_3 = 0;

    real tc, vh, s, g, ped, r, p0, p1, r0, r1;

    analog function real tab3;
        input t, ta, tb, tc3, ya, yb, yc;
        real t, ta, tb, tc3, ya, yb, yc;
        begin
            if (t <= ta) tab3 = ya;
            else if (t <= tb) tab3 = ya + (yb - ya)*(t - ta)/(tb - ta);
            else if (t <= tc3) tab3 = yb + (yc - yb)*(t - tb)/(tc3 - tb);
            else tab3 = yc;
        end
    endfunction

    analog begin
        tc = $temperature - `P_CELSIUS0;
        p0 = tab3(tc, t1, t2, t3, p0_1, p0_2, p0_3);
        p1 = tab3(tc, t1, t2, t3, p1_1, p1_2, p1_3);
        r0 = tab3(tc, t1, t2, t3, r0_1, r0_2, r0_3);
        r1 = tab3(tc, t1, t2, t3, r1_1, r1_2, r1_3);
        vh = V(h, vss);
        s = 0.5*(1 + tanh((V(we, vss) - we_th)/we_s));
        g = g0 + g1*min(max(vh, vlo), vhi);
        ped = p0 + p1*vh;
        r = r0 + r1*vh;
        I(wl, h) <+ s*g*V(wl, h);
        I(h, vss) <+ c_hold*ddt(V(h, vss));
        // droop: the hold node moves at r V/s while the switch is open (time-domain
        // analyses); in an operating point 1 fS to vss keeps h defined when nothing else does
        if (analysis("static") || analysis("ic"))
            I(h, vss) <+ 1e-15*V(h, vss);
        else
            I(h, vss) <+ -(1 - s)*c_hold*r;
        // output: vs = h + pedestal through gout (1 S: an ideal source for any load the
        // cell sees); the tie gtie pulls h to vs - pedestal, which carries no current
        // unless vs is forced from outside: a bench's .ic on vs (the stored value as an
        // initial condition, as on the transistor store's node) then sets h
        I(vs, vss) <+ gout*(V(vs, vss) - vh - (1 - s)*ped);
        I(h, vss) <+ gtie*(V(h, vss) + (1 - s)*ped - V(vs, vss));
    end
endmodule
