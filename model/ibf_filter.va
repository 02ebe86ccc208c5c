// ibf_filter behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Node equations from vcm, as in the transistor filter, each OTA after its pole:
//   C1 V1' = iA(Vin - V1) + iB(Vcm - V2)
//   C2 V2' = iC(V1 - V3)
//   C3 V3' = iD(V2 - V3)
// An OTA gives i = gm(code, eeg, T) * f(vd), f(vd) = vl * kink(tanh(vd / vl)), with f'(0) = 1.
// Every OTA current goes as s = (c0 + code) / (c0 + 16), times ki_eeg in the EEG range; gm, g_out,
// the pole and the white noise follow s, each with its own factor for the change of range.
// The parameters are fitted at one corner by ibf.model from the OTA and DAC benches.
module ibf_filter(vin, vout, vcm);
    inout vin, vout, vcm;
    electrical vin, vout, vcm;
    electrical v1, v2;
    // each OTA's input voltage after its pole
    electrical xa, xb, xc, xd;

    // trim code, set on the instance
    (* type="instance" *) parameter integer code = 16 from [0:31];
    // range, set on the instance: 0 ECG (150 Hz), 1 EEG (50 Hz)
    (* type="instance" *) parameter integer eeg = 0 from [0:1];

    // transconductance at code 16 and tref; the DAC current goes as (c0 + code)
    parameter real gm16 = 24.4e-9 from (0:inf);
    parameter real c0 = 46.5 from (0:inf);
    parameter real tref = 27.0;
    // small linear slopes from two temperatures, 1/K: the PTAT tail holds gm nearly flat
    parameter real tc_gm = 0.0;
    parameter real tc_gout = 0.0;
    parameter real tc_fp = 0.0;

    // output conductance at code 16
    parameter real gout16 = 0.3e-12 from [0:inf);

    // excess phase: one pole at code 16, moving with I(code)
    parameter real fp16 = 3.7e3 from (0:inf);

    // large signal: linear range vl, load branch empty at |tanh| = 1 - m
    parameter real vl = 0.07 from (0:inf);
    parameter real m = 0.5 from [0:1);

    // OTA capacitances: between the inputs, each input to ground, output to ground
    parameter real cin_d = 0.0 from [0:inf);
    parameter real cin_p = 0.0 from [0:inf);
    parameter real cin_n = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);

    // node capacitors at the corner, wire loads included
    parameter real c1 = 27e-12 from (0:inf);
    parameter real c2 = 54e-12 from (0:inf);
    parameter real c3 = 27e-12 from (0:inf);

    // input-referred noise: white at code 16 in V^2/Hz, 1/f in V^2 at 1 Hz
    parameter real sw16 = 0.0 from [0:inf);
    parameter real kf = 0.0 from [0:inf);

    // EEG range: OTA current over its ECG value at the same code (the bias master's ratio)
    parameter real ki_eeg = 1 / 3.2 from (0:1];
    // EEG over ECG of gm / I, g_out / I, pole / I, white noise times I, and 1/f noise
    parameter real kgm_eeg = 1.0 from (0:inf);
    parameter real kgout_eeg = 1.0 from (0:inf);
    parameter real kfp_eeg = 1.0 from (0:inf);
    parameter real ksw_eeg = 1.0 from (0:inf);
    parameter real kkf_eeg = 1.0 from (0:inf);

    real ki, kgm, kgout, kfp, ksw, kkf, s, dt, gm, gout, tau, sw, fl, vlr;

    // Halve the slope where one load branch empties
    analog function real kink;
        input t, m;
        real t, m;
        begin
            if (t > 1 - m)
                kink = (1 - m) + 0.5 * (t - (1 - m));
            else if (t < -(1 - m))
                kink = -(1 - m) + 0.5 * (t + (1 - m));
            else
                kink = t;
        end
    endfunction

    analog begin
        // Take the range's factors, all 1 in ECG
        if (eeg == 1) begin
            ki = ki_eeg; kgm = kgm_eeg; kgout = kgout_eeg; kfp = kfp_eeg; ksw = ksw_eeg; kkf = kkf_eeg;
        end else begin
            ki = 1; kgm = 1; kgout = 1; kfp = 1; ksw = 1; kkf = 1;
        end

        // Scale with the OTA current (DAC and range) and the temperature
        s = ki * (c0 + code) / (c0 + 16);
        dt = $temperature - `P_CELSIUS0 - tref;
        gm = gm16 * kgm * s * (1 + tc_gm * dt);
        gout = gout16 * kgout * s * (1 + tc_gout * dt);
        tau = 1 / (`M_TWO_PI * fp16 * kfp * s * (1 + tc_fp * dt));
        sw = sw16 * ksw / s;
        fl = kf * kkf;

        // Saturate at the OTA's current: gm vl goes as s in either range
        vlr = vl / kgm;

        // OTA A: vin against V1, into V1
        I(xa) <+ V(xa) - vlr * kink(tanh((V(vin) - V(v1)) / vlr), m);
        I(xa) <+ ddt(tau * V(xa));
        I(xa) <+ white_noise(sw, "white");
        I(xa) <+ flicker_noise(fl, 1, "flicker");
        I(v1) <+ -gm * V(xa);
        I(v1, vcm) <+ gout * V(v1, vcm);
        I(vin, v1) <+ ddt(cin_d * V(vin, v1));
        I(vin) <+ ddt(cin_p * V(vin));
        I(v1) <+ ddt((cin_n + cout) * V(v1));

        // OTA B: vcm against V2, into V1
        I(xb) <+ V(xb) - vlr * kink(tanh((V(vcm) - V(v2)) / vlr), m);
        I(xb) <+ ddt(tau * V(xb));
        I(xb) <+ white_noise(sw, "white");
        I(xb) <+ flicker_noise(fl, 1, "flicker");
        I(v1) <+ -gm * V(xb);
        I(v1, vcm) <+ gout * V(v1, vcm);
        I(vcm, v2) <+ ddt(cin_d * V(vcm, v2));
        I(vcm) <+ ddt(cin_p * V(vcm));
        I(v2) <+ ddt(cin_n * V(v2));
        I(v1) <+ ddt(cout * V(v1));

        // OTA C: V1 against V3, into V2
        I(xc) <+ V(xc) - vlr * kink(tanh((V(v1) - V(vout)) / vlr), m);
        I(xc) <+ ddt(tau * V(xc));
        I(xc) <+ white_noise(sw, "white");
        I(xc) <+ flicker_noise(fl, 1, "flicker");
        I(v2) <+ -gm * V(xc);
        I(v2, vcm) <+ gout * V(v2, vcm);
        I(v1, vout) <+ ddt(cin_d * V(v1, vout));
        I(v1) <+ ddt(cin_p * V(v1));
        I(vout) <+ ddt(cin_n * V(vout));
        I(v2) <+ ddt(cout * V(v2));

        // OTA D: V2 against V3, into V3
        I(xd) <+ V(xd) - vlr * kink(tanh((V(v2) - V(vout)) / vlr), m);
        I(xd) <+ ddt(tau * V(xd));
        I(xd) <+ white_noise(sw, "white");
        I(xd) <+ flicker_noise(fl, 1, "flicker");
        I(vout) <+ -gm * V(xd);
        I(vout, vcm) <+ gout * V(vout, vcm);
        I(v2, vout) <+ ddt(cin_d * V(v2, vout));
        I(v2) <+ ddt(cin_p * V(v2));
        I(vout) <+ ddt((cin_n + cout) * V(vout));

        // node capacitors
        I(v1) <+ ddt(c1 * V(v1));
        I(v2) <+ ddt(c2 * V(v2));
        I(vout) <+ ddt(c3 * V(vout));
    end
endmodule
