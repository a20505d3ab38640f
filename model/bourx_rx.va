// BOURX receiver behavioural model

`include "constants.vams"
`include "disciplines.vams"

module bourx_rx(inp, lo, vg, brst, inj);
    inout inp, lo, vg, brst, inj;
    electrical inp, lo, vg, brst, inj;
    electrical x1, x2;

    // transimpedance stage: second-order low-pass
    parameter real zt = 3.0e3;
    parameter real f0 = 1.0e9;
    parameter real q = 0.7;
    parameter real rin = 10.0;

    // limiter: tanh with one pole
    parameter real gain_la = 20.0;
    parameter real vlim = 0.3;
    parameter real fla = 2.0e9;

    // auto-zero transconductor, odd polynomial per mode, clamped beyond vspan
    parameter real track1 = 0.15e-6;
    parameter real track3 = 0.0;
    parameter real track5 = 0.0;
    parameter real fast1 = 15e-6;
    parameter real fast3 = 0.0;
    parameter real fast5 = 0.0;
    parameter real vspan = 0.4;
    parameter real cint = 10e-12;
    parameter real gout = 1e-12;

    // injection sink: smoothed square law of the gate drive above the standing level
    parameter real beta = 5e-3;
    parameter real vth = 0.45;
    parameter real slope = 1.4;
    parameter real vstand = 0.35;

    real w0, iin, vt, vl, v, vc, itrack, ifast, mix, isink_p, isink_n, iinj, ut;

    analog function real sink;
        input vgate, beta, vth, slope, ut;
        real vgate, beta, vth, slope, ut;
        begin
            sink = beta * pow(slope * ut * ln(1.0 + exp((vgate - vth) / (2.0 * slope * ut))), 2.0);
        end
    endfunction

    analog begin
        w0 = 2.0 * `M_PI * f0;
        ut = $vt;

        // photocurrent into a low input resistance, less the injection
        I(inp) <+ V(inp) / rin;
        isink_p = sink(vstand + 0.5 * (V(vg) + sqrt(V(vg) * V(vg) + 1e-6)), beta, vth, slope, ut);
        isink_n = sink(vstand + 0.5 * (-V(vg) + sqrt(V(vg) * V(vg) + 1e-6)), beta, vth, slope, ut);
        iinj = isink_p - isink_n;
        iin = V(inp) / rin - iinj;

        // second-order transimpedance, output positive for light
        I(x1) <+ ddt(V(x1)) / w0 - V(x2);
        I(x2) <+ ddt(V(x2)) / w0 - (zt * iin - V(x1)) + V(x2) / q;
        vt = V(x1);

        // limiter with its pole
        I(lo) <+ ddt(V(lo)) / (2.0 * `M_PI * fla) + V(lo) - vlim * tanh(gain_la * vt / vlim);
        vl = V(lo);

        // transconductor sees LOP - LON, which is -lo; clamp to the fitted span
        v = -vl;
        vc = min(max(v, -vspan), vspan);
        itrack = track1 * vc + track3 * pow(vc, 3) + track5 * pow(vc, 5);
        ifast = fast1 * vc + fast3 * pow(vc, 3) + fast5 * pow(vc, 5);
        mix = min(max(V(brst), 0.0), 1.0);

        // integrator: a negative LOP - LON raises the drive of the INP sink
        I(vg) <+ cint * ddt(V(vg)) + ((1.0 - mix) * itrack + mix * ifast) + V(vg) * gout;

        // injection current, read as a voltage
        I(inj) <+ V(inj) - iinj;
    end
endmodule
