// norquad: behavioural model of the cross-domain clamp, parameters from block runs

`include "constants.vams"
`include "disciplines.vams"

// smooth max(x, 0) over a width w, and a smooth 0-to-1 step
`define SOFTPLUS(x, w) (max(x, 0.0) + (w) * ln(1.0 + exp(-abs(x) / (w))))
`define STEP(x) (0.5 * (1.0 + tanh(x)))
`define SMAX(a, b, w) ((b) + `SOFTPLUS((a) - (b), w))

module norquad(vdd1, vss1, vdd2, vss2);
    inout vdd1, vss1, vdd2, vss2;
    electrical vdd1, vss1, vdd2, vss2;
    electrical vor, trig, timing1, timing2, firing;

    // supply-OR: each cross PMOS joins its supply to VOR while the other supply sits a threshold
    // below the higher of the two, in the linear region: I = gsteer (Vov) (Vds)
    parameter real gsteer = 0.5 from (0:inf);
    parameter real vtp = 0.7 from [0:inf);
    parameter real cvor = 5e-12 from [0:inf);
    // diode pair: each diode-connected PMOS feeds VOR from its supply, saturated, so VOR
    // follows two equal supplies a threshold behind; wdiode is its width over the cross pair's
    parameter real wdiode = 0 from [0:inf);
    // well leakage: keeps VOR defined when both cross devices are off (supplies equal)
    parameter real rwell = 1e9 from (0:inf);

    // detector: C from VOR to TRIG (the MIM and the drivers' inputs), TRIG's own to the grounds
    parameter real c = 5e-12 from (0:inf);
    parameter real ctrig = 0.5e-12 from [0:inf);
    parameter real r1 = 160e3 from (0:inf);
    parameter real r2 = 160e3 from (0:inf);

    // drivers: trip at k x VOR, sharpness vs, never below inverter 1's NMOS threshold vtn
    parameter real k = 0.5 from (0:1);
    parameter real vs = 0.02 from (0:inf);
    parameter real vtn = 0.6 from [0:inf);
    // hold while fired: a resistor from each driver's output back to TRIG
    parameter real rfb = 400e3 from (0:inf);

    // paths on the self-biased gate: I = (Vgs - V0) / Ron, saturated above vdsat
    parameter real v0_11 = 1.1;
    parameter real ron_11 = 1.4 from (0:inf);
    parameter real v0_12 = 1.1;
    parameter real ron_12 = 1.4 from (0:inf);
    parameter real v0_21 = 1.1;
    parameter real ron_21 = 1.4 from (0:inf);
    parameter real v0_22 = 1.1;
    parameter real ron_22 = 1.4 from (0:inf);
    parameter real vdsat = 0.4 from (0:inf);
    parameter real cd = 12e-12 from [0:inf);

    // BigFET body diodes (source to drain), ground diodes both ways
    parameter real vfb = 0.8;
    parameter real rdb = 0.5 from (0:inf);
    parameter real vf12 = 0.8;
    parameter real rd12 = 0.5 from (0:inf);
    parameter real vf21 = 0.8;
    parameter real rd21 = 0.5 from (0:inf);

    // VDD2 well: to the isolated p-well (VSS2) and to the substrate (VSS1)
    parameter real cw_vss2 = 0 from [0:inf);
    parameter real cw_vss1 = 0 from [0:inf);

    // timed shut-off, off by default: a timer capacitor charged from VOR through rtimer while
    // the clamp is fired, reset through rreset once it has let go, and a device with its gate
    // on the timer that pulls TRIG down through roff from vtimer up, so a hold ends
    // rtimer ctimer ln(1 / (1 - vtimer / VOR)) after the fire
    parameter integer shutoff = 0 from [0:1];
    parameter real rtimer = 1e6 from (0:inf);
    parameter real ctimer = 1e-12 from (0:inf);
    parameter real vtimer = 1.0 from (0:inf);
    parameter real vrelease = 0.5 from (0:inf);
    parameter real rreset = 50e3 from (0:inf);
    parameter real roff = 2e3 from (0:inf);

    // smoothing width of every knee
    parameter real vw = 0.025 from (0:inf);

    real on1, on2, vg1, vg2, threshold, off1, off2;

    // one BigFET: drain d, source s, absolute gate voltage vg, saturated current (vgs - v0) / ron
    analog function real bigfet;
        input vd, vs_, vg, v0, ron, vsat, w;
        real vd, vs_, vg, v0, ron, vsat, w, vgs;
        begin
            // the lower terminal is the source
            vgs = (vd >= vs_) ? vg - vs_ : vg - vd;
            bigfet = `SOFTPLUS(vgs - v0, w) / ron * tanh((vd - vs_) / vsat);
        end
    endfunction

    analog begin
        // supply-OR
        I(vdd1, vor) <+ gsteer * `SOFTPLUS(`SMAX(V(vdd1), V(vor), vw) - V(vdd2) - vtp, vw) * V(vdd1, vor);
        I(vdd2, vor) <+ gsteer * `SOFTPLUS(`SMAX(V(vdd2), V(vor), vw) - V(vdd1) - vtp, vw) * V(vdd2, vor);
        I(vdd1, vor) <+ 0.5 * wdiode * gsteer * pow(`SOFTPLUS(V(vdd1, vor) - vtp, vw), 2);
        I(vdd2, vor) <+ 0.5 * wdiode * gsteer * pow(`SOFTPLUS(V(vdd2, vor) - vtp, vw), 2);
        I(vor, vss1) <+ cvor * ddt(V(vor, vss1)) + V(vor, vss1) / rwell;

        // detector: C from VOR to TRIG, R1 and R2 to the grounds, the drivers' inputs on TRIG
        I(vor, trig) <+ c * ddt(V(vor, trig));
        I(trig, vss1) <+ V(trig, vss1) / r1 + 0.5 * ctrig * ddt(V(trig, vss1));
        I(trig, vss2) <+ V(trig, vss2) / r2 + 0.5 * ctrig * ddt(V(trig, vss2));

        // drivers: each gate follows VOR once TRIG passes the trip above its own ground
        on1 = `STEP((V(trig, vss1) - `SMAX(k * V(vor, vss1), vtn, vw)) / vs);
        on2 = `STEP((V(trig, vss2) - `SMAX(k * V(vor, vss2), vtn, vw)) / vs);
        vg1 = V(vss1) + `SOFTPLUS(V(vor, vss1), vw) * on1;
        vg2 = V(vss2) + `SOFTPLUS(V(vor, vss2), vw) * on2;

        // holds: from VOR while a gate is up, else to that driver's ground
        I(vor, trig) <+ (on1 + on2) * V(vor, trig) / rfb;
        I(trig, vss1) <+ (1.0 - on1) * V(trig, vss1) / rfb;
        I(trig, vss2) <+ (1.0 - on2) * V(trig, vss2) / rfb;

        // Timed shut-off: a timer and a shut-off device a driver, on that driver's ground.
        // FIRING sits 1 V over VSS1 while either gate is up; half the capacitor charges from
        // VOR through 2 rtimer while it does, and discharges through 2 rtimer and, through a
        // diode, 2 rreset once both gates are down. Each device turns on at vtimer and, once
        // the gates are down, off only below vrelease, so it holds TRIG down while the rail
        // recovers from the clamp's release.
        // FIRING is a node rather than a variable: as a variable it moved the option-off
        // figures in their fourth digit (solver rounding); collapsed, it leaves them as before.
        if (shutoff) begin
            V(firing, vss1) <+ on1 + on2 - on1 * on2;
            threshold = vrelease + (vtimer - vrelease) * V(firing, vss1);
            I(vor, timing1) <+ V(firing, vss1) * V(vor, timing1) / (2.0 * rtimer);
            I(timing1, vss1) <+ 0.5 * ctimer * ddt(V(timing1, vss1))
                + (1.0 - V(firing, vss1)) * (V(timing1, vss1) / (2.0 * rtimer) + `SOFTPLUS(V(timing1, vss1), vw) / (2.0 * rreset));
            I(vor, timing2) <+ V(firing, vss1) * V(vor, timing2) / (2.0 * rtimer);
            I(timing2, vss2) <+ 0.5 * ctimer * ddt(V(timing2, vss2))
                + (1.0 - V(firing, vss1)) * (V(timing2, vss2) / (2.0 * rtimer) + `SOFTPLUS(V(timing2, vss2), vw) / (2.0 * rreset));
            off1 = `STEP((V(timing1, vss1) - threshold) / vs);
            off2 = `STEP((V(timing2, vss2) - threshold) / vs);
            I(trig, vss1) <+ off1 * V(trig, vss1) / (2.0 * roff);
            I(trig, vss2) <+ off2 * V(trig, vss2) / (2.0 * roff);
        end else begin
            V(timing1, vss1) <+ 0.0;
            V(timing2, vss2) <+ 0.0;
            V(firing, vss1) <+ 0.0;
        end

        // four paths
        I(vdd1, vss1) <+ bigfet(V(vdd1), V(vss1), vg1, v0_11, ron_11, vdsat, vw) + cd * ddt(V(vdd1, vss1));
        I(vdd2, vss1) <+ bigfet(V(vdd2), V(vss1), vg1, v0_21, ron_21, vdsat, vw) + cd * ddt(V(vdd2, vss1));
        I(vdd1, vss2) <+ bigfet(V(vdd1), V(vss2), vg2, v0_12, ron_12, vdsat, vw) + cd * ddt(V(vdd1, vss2));
        I(vdd2, vss2) <+ bigfet(V(vdd2), V(vss2), vg2, v0_22, ron_22, vdsat, vw) + cd * ddt(V(vdd2, vss2));

        // body diodes
        I(vss1, vdd1) <+ `SOFTPLUS(V(vss1, vdd1) - vfb, vw) / rdb;
        I(vss1, vdd2) <+ `SOFTPLUS(V(vss1, vdd2) - vfb, vw) / rdb;
        I(vss2, vdd1) <+ `SOFTPLUS(V(vss2, vdd1) - vfb, vw) / rdb;
        I(vss2, vdd2) <+ `SOFTPLUS(V(vss2, vdd2) - vfb, vw) / rdb;

        // ground diodes
        I(vss1, vss2) <+ `SOFTPLUS(V(vss1, vss2) - vf12, vw) / rd12 - `SOFTPLUS(V(vss2, vss1) - vf21, vw) / rd21;

        // VDD2 well
        I(vdd2, vss2) <+ cw_vss2 * ddt(V(vdd2, vss2));
        I(vdd2, vss1) <+ cw_vss1 * ddt(V(vdd2, vss1));
    end
endmodule
