// ORASIS behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Smooth step from 0 to 1 around x = 0 over a width w
`define step(x, w) (0.5 * (1.0 + tanh((x) / (w))))

// Smooth max(x, 0) over a width w, safe against overflow
`define softplus(x, w) ((w) * (max((x) / (w), 0.0) + ln(1.0 + exp(-abs((x) / (w))))))

module orasis(VIN, VOUT, VSENSE, VSS);
    inout VIN, VOUT, VSENSE, VSS;
    electrical VIN, VOUT, VSENSE, VSS;
    electrical bias, ref, ea, lift, drive_on, uvlo, ready;

    // reference and its slopes
    parameter real vref0 = 0.6;
    parameter real vref_tc = 0.0;          // V/K around t_ref
    parameter real vref_supply = 0.0;      // V/V of its own supply
    parameter real vsupply0 = 1.2;
    parameter real t_ref = 27.0;
    parameter real vref_head = 0.85;       // supply below which the reference collapses
    parameter real tau_ref = 200e-6;

    // divider, error amplifier and follower
    parameter real ratio = 0.5;            // fb over VSENSE
    parameter real vos = 0.0;              // EA offset referred to fb
    parameter real line = 0.0;             // VOUT slope against VIN, V/V
    parameter real vin0 = 2.5;
    parameter real rout = 0.0;             // VOUT drop per ampere of load
    parameter real rdrop = 1e3;            // pass device at dropout
    parameter real gm = 1e-2;              // pass current per volt of EA error
    parameter real ilimit = 400e-6;        // pass current at the EA's full scale
    parameter real slew_rate = 1000.0;     // EA output slew, share of ilimit per second
    parameter real windback = 1e4;         // integrator pull-back while clipped, 1/s
    parameter real vcharge = 50e-3;        // error above which the pass device is fully on
    parameter real von = 1.3;              // VIN where the fully-on pass current extrapolates to zero
    parameter real gcharge = 5e-3;         // fully-on pass current per volt of VIN above von
    parameter real tau_gate = 50e-6;       // lag of the pass device's gate drive behind VIN
    parameter real vfloor = 0.77;          // VOUT that the follower holds with the EA output at its rail
    parameter real tau_ea = 400e-6;        // EA output settling while it lifts VOUT at start-up
    parameter real rtie = 75e3;            // VOUT to VSENSE inside
    parameter real rdivider = 1.2e6;       // VSENSE to VSS

    // bias start
    parameter real vbias_on = 0.6;
    parameter real tau_bias = 50e-6;

    // quiescent current from VIN and from vsw, at t_ref and vin0, with their slopes
    parameter real iq_vin = 0.3e-6;
    parameter real iq_ref = 0.2e-6;
    parameter real iq_guard = 0.0;         // UVLO and OVP, from VIN
    parameter real iq_vin_tc = 0.0;        // 1/K, exponential
    parameter real iq_ref_tc = 0.0;        // 1/K, exponential
    parameter real iq_line = 0.0;          // A/V of VIN

    // UVLO with hysteresis, and the EA flag
    parameter real uvlo_rise = 1.46;
    parameter real uvlo_fall = 1.34;
    parameter real flag_share = 0.98;      // VOUT over its target where the flag rises
    parameter real tau_logic = 5e-6;

    // OVP shunt
    parameter real tap = 0.174;            // tap over VIN
    parameter real ishunt = 20e-3;         // shunt current once tripped
    parameter real vshunt = 1e-3;          // width of the shunt's edge

    // edge widths of the smooth functions
    parameter real vwidth = 10e-3;

    real vin, vout, vsense, vsw, aim, target, error, raw, drive, share, ipass, iovp, trip, vbias, vrefok, celsius;
    real iqv, iqr, headroom, lifted, rise, fall, follows, icharge;

    analog begin
        vin = V(VIN, VSS);
        vout = V(VOUT, VSS);
        vsense = V(VSENSE, VSS);
        celsius = $temperature - `P_CELSIUS0;

        // bias starts from VIN with a lag
        vbias = `step(vin - vbias_on, 5 * vwidth);
        I(bias, VSS) <+ V(bias, VSS) - vbias;
        I(bias, VSS) <+ tau_bias * ddt(V(bias, VSS));

        // supply multiplexer: vsw follows VOUT once ready, VIN before
        vsw = V(ready, VSS) * vout + (1.0 - V(ready, VSS)) * vin;

        // reference settles from vsw once its supply has headroom
        vrefok = `step(vsw - vref_head, 5 * vwidth) * V(bias, VSS);
        I(ref, VSS) <+ V(ref, VSS) - vrefok * (vref0 + vref_tc * (celsius - t_ref) + vref_supply * (vsw - vsupply0));
        I(ref, VSS) <+ tau_ref * ddt(V(ref, VSS));

        // regulation target with the line and load slopes
        aim = (V(ref, VSS) + vos) / ratio;
        target = aim + line * (vin - vin0);

        // EA output as the follower images it on VOUT, settling from the follower's floor to the aim
        // It rises only while VOUT follows it, as the transistors hold the EA output while the
        // follower is cut off. VOUT lags the image by about vcharge while the output charges, so the
        // hold waits for twice that.
        lifted = vfloor + V(lift, VSS);
        rise = `softplus(aim - lifted, 1e-3);
        fall = `softplus(lifted - aim, 1e-3);
        follows = `step(vout - lifted + 2 * vcharge, vwidth);
        I(lift, VSS) <+ tau_ea * ddt(V(lift, VSS));
        I(lift, VSS) <+ -(rise * follows - fall);
        I(lift, VSS) <+ -1e3 * `softplus(-V(lift, VSS), 1e-3);

        // EA: proportional path plus a slew-limited integrator, both as a share of the current limit;
        // while the share is clipped, the integrator is pulled back to the clip so that it never winds up
        error = lifted + line * (vin - vin0) - vsense - rout * ilimit * V(ea, VSS);
        raw = V(ea, VSS) + gm * error / ilimit;
        share = `softplus(raw, 1e-2) - `softplus(raw - 1.0, 1e-2);
        drive = slew_rate * tanh(error / vwidth) - windback * (raw - share);
        I(ea, VSS) <+ ddt(V(ea, VSS));
        I(ea, VSS) <+ -drive;

        // EA output held between its rails (0 and 1.05 of the limit) by a stiff soft clamp
        I(ea, VSS) <+ 1e4 * (`softplus(V(ea, VSS) - 1.05, 1e-2) - `softplus(-V(ea, VSS), 1e-2));

        // pass device: from the EA, or fully on while the output is far below its target, and
        // resistive at dropout; what it can pass grows with VIN, its gate drive, with a lag
        I(drive_on, VSS) <+ V(drive_on, VSS) - `softplus(vin - von, 5 * vwidth);
        I(drive_on, VSS) <+ tau_gate * ddt(V(drive_on, VSS));
        headroom = `softplus(vin - vout, 1e-3);
        icharge = gcharge * V(drive_on, VSS) + 1e-9;
        ipass = (ilimit * share * tanh(icharge / ilimit) * tanh(headroom / (rdrop * ilimit))
            + icharge * `step(error - vcharge, vwidth) * tanh(headroom / (rdrop * icharge))) * V(bias, VSS);
        I(VIN, VOUT) <+ ipass;

        // substrate junctions of the n-type drains on VOUT and VSENSE
        I(VSS, VOUT) <+ 1e-15 * (limexp(-vout / $vt) - 1.0);
        I(VSS, VSENSE) <+ 1e-15 * (limexp(-vsense / $vt) - 1.0);

        // internal tie and divider
        I(VOUT, VSENSE) <+ V(VOUT, VSENSE) / rtie;
        I(VSENSE, VSS) <+ vsense / rdivider;

        // UVLO with hysteresis: the threshold moves with the state itself
        I(uvlo, VSS) <+ V(uvlo, VSS) - `step(vin - uvlo_fall - (uvlo_rise - uvlo_fall) * (1.0 - V(uvlo, VSS)), vwidth) * vrefok;
        I(uvlo, VSS) <+ tau_logic * ddt(V(uvlo, VSS));

        // hand-off once the UVLO and the flag agree
        I(ready, VSS) <+ V(ready, VSS) - V(uvlo, VSS) * `step(vout - flag_share * target, vwidth);
        I(ready, VSS) <+ tau_logic * ddt(V(ready, VSS));

        // quiescent current: VIN side always, the reference from vsw
        iqv = `softplus((iq_vin + iq_guard) * exp(iq_vin_tc * (celsius - t_ref)) + iq_line * (vin - vin0), 1e-9);
        iqr = iq_ref * exp(iq_ref_tc * (celsius - t_ref));
        I(VIN, VSS) <+ iqv * V(bias, VSS) + iqr * V(bias, VSS) * (1.0 - V(ready, VSS));
        I(VOUT, VSS) <+ iqr * V(bias, VSS) * V(ready, VSS);

        // OVP shunt: a switch on VIN above vref over the tap, once the reference has settled
        trip = V(ref, VSS) / tap;
        iovp = ishunt * `step(vin - trip, vshunt) * V(uvlo, VSS) * `step(V(ref, VSS) - 0.9 * vref0, vwidth);
        I(VIN, VSS) <+ iovp;
    end
endmodule
