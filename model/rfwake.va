// rfwake behavioural model: rectifier, limiter and detector seen from VOUT, fitted per corner
// by rfwake/modelfit.py from the blocks' own transistor runs (benches/model.py).
// Continuous time only: hysteresis and delays are ddt states with feedback, because OpenVAF
// compiles cross, timer, transition, idtmod and absdelay wrongly.

`include "disciplines.vams"

// Rectifier as a current source into VOUT,
//     I = isc (1 - (V/voc)^m)
// The drive is the differential part of the two ports: the power P in dBm, less
// phase_exp * 10 log10(sin^2(phase/2)) dB. ln(isc) and voc are quadratic in the drive's dB from
// the reference power, over the fitted span p_lo to p_hi, and go on along their tangents outside
// it, where a parabola would turn over.
module rfwake_rect(vout, vss);
    inout vout, vss;
    electrical vout, vss;

    parameter real p_dbm = -10.0;
    parameter real phase = 3.141592653589793;
    parameter real p_ref = -10.0;
    parameter real p_lo = -10.0;
    parameter real p_hi = -10.0;
    parameter real ln_isc = -9.9;
    parameter real isc_slope = 0.0;
    parameter real isc_curv = 0.0;
    parameter real voc = 2.2 from (0:inf);
    parameter real voc_slope = 0.0;
    parameter real voc_curv = 0.0;
    parameter real m = 2.0 from (0:inf);
    parameter real phase_exp = 1.0 from (0:inf);

    real drive, x, beyond, isc_now, voc_now, v;

    analog begin
        // drive in dB from the reference power, and the same held inside the fitted span
        drive = p_dbm + phase_exp * 10.0 * log(max(pow(sin(phase / 2.0), 2.0), 1e-9)) - p_ref;
        x = min(max(drive, p_lo - p_ref), p_hi - p_ref);
        beyond = drive - x;

        isc_now = exp(ln_isc + isc_slope * x + isc_curv * x * x
                      + (isc_slope + 2.0 * isc_curv * x) * beyond);
        voc_now = max(voc + voc_slope * x + voc_curv * x * x
                      + (voc_slope + 2.0 * voc_curv * x) * beyond, 0.01);
        v = max(V(vout, vss), 0.0);
        I(vss, vout) <+ isc_now * (1.0 - pow(v / voc_now, m));
    end
endmodule

// Shunt limiter. The sense stack draws (1 + 1/gain) i_mirror from VOUT and mirrors i_mirror into
// the gate node G, where rg takes it to VSS and cf couples G to VOUT. In DC G sits at
//     rg i_mirror = exp(s0 + s1 (V - v0) + s2 (V - v0)^2)
// (fitted from v_lo to v_hi, along its tangent outside), and the clamp draws the EKV
// interpolation of its gate drive
//     i_clamp = ic0 ln^2(1 + exp((V(G) - vt) / (2 n ut)))
// so a fast VOUT rise lifts G through cf and turns the clamp on before the DC level would.
module rfwake_limiter(vout, vss);
    inout vout, vss;
    electrical vout, vss;
    electrical g;

    parameter real gain = 7.0 from (0:inf);
    parameter real rg = 5.9e6 from (0:inf);
    parameter real cf = 3.6e-12 from [0:inf);
    parameter real cg = 0.2e-12 from [0:inf);
    parameter real v0 = 1.5;
    parameter real v_lo = 1.1;
    parameter real v_hi = 1.8;
    parameter real s0 = -2.0;
    parameter real s1 = 10.0;
    parameter real s2 = 0.0;
    parameter real ic0 = 1e-4 from (0:inf);
    parameter real vt = 0.5;
    parameter real n = 1.3 from (0:inf);
    parameter real ut = 0.02585 from (0:inf);

    real v, x, beyond, g_dc, i_mirror, drive, i_clamp;

    analog begin
        v = V(vout, vss);

        // sense current mirrored into G
        x = min(max(v, v_lo), v_hi) - v0;
        beyond = v - v0 - x;
        g_dc = limexp(s0 + s1 * x + s2 * x * x + (s1 + 2.0 * s2 * x) * beyond);
        i_mirror = g_dc / rg;
        I(vout, vss) <+ (1.0 + 1.0 / gain) * i_mirror;
        I(vss, g) <+ i_mirror;

        // gate node
        I(g, vss) <+ V(g, vss) / rg + cg * ddt(V(g, vss));
        I(vout, g) <+ cf * ddt(V(vout, g));

        // clamp; ln(1 + e^x) is x itself well above threshold
        drive = (V(g, vss) - vt) / (2.0 * n * ut);
        if (drive > 30.0)
            i_clamp = ic0 * drive * drive;
        else
            i_clamp = ic0 * pow(ln(1.0 + exp(drive)), 2.0);
        I(vout, vss) <+ i_clamp;
    end
endmodule

// Detector: divider, reference and hysteretic comparator with an open-drain WAKE. Two states,
// each a node of one farad:
//   ready  the reference's start: it rises towards 1 once VOUT is above v_ready, with a time
//          constant that falls from tau_lo at v_tau_lo to tau_hi at v_tau_hi (the reference
//          starts faster from a higher VOUT), so RDY (ready = 0.5) comes about tau ln 2 later;
//          it falls back below v_ready;
//   trip   the comparator, VTAP = ratio VOUT against VREF, enabled only with RDY and a valid
//          VREF. Once tripped the divider's ratio steps from ratio_rise to ratio_fall, so the
//          state holds itself until VOUT falls by the hysteresis.
// WAKE is pulled low through r_on once trip passes 0.5, tau_comp ln 2 after its enable.
module rfwake_detector(vout, vss, vref, wake);
    inout vout, vss, vref, wake;
    electrical vout, vss, vref, wake;
    electrical ready, trip;

    parameter real ratio_rise = 0.6 from (0:1);
    parameter real ratio_fall = 0.65 from (0:1);
    parameter real r_div = 16e6 from (0:inf);
    parameter real i_q = 130e-9 from [0:inf);
    parameter real v_ready = 0.66 from (0:inf);
    parameter real v_tau_lo = 0.8;
    parameter real v_tau_hi = 1.2;
    parameter real tau_lo = 20e-6 from (0:inf);
    parameter real tau_hi = 10e-6 from (0:inf);
    parameter real tau_comp = 0.5e-6 from (0:inf);
    parameter real v_ref_valid = 0.42;
    parameter real r_on = 500.0 from (0:inf);
    parameter real w_vout = 0.005 from (0:inf);
    parameter real w_comp = 0.001 from (0:inf);
    parameter real w_state = 0.02 from (0:inf);

    real v, level, tau, on, enable, ratio, target, pull;

    analog begin
        v = V(vout, vss);

        // reference start
        on = 0.5 * (1.0 + tanh((v - v_ready) / w_vout));
        level = min(max(v, v_tau_lo), v_tau_hi);
        tau = tau_lo * pow(tau_hi / tau_lo, (level - v_tau_lo) / (v_tau_hi - v_tau_lo));
        I(ready, vss) <+ ddt(V(ready, vss)) + (V(ready, vss) - on) / tau;

        // comparator with hysteresis from its own state
        enable = 0.5 * (1.0 + tanh((V(ready, vss) - 0.5) / w_state))
                 * 0.5 * (1.0 + tanh((V(vref, vss) - v_ref_valid) / w_vout));
        ratio = ratio_rise + (ratio_fall - ratio_rise) * V(trip, vss);
        target = enable * 0.5 * (1.0 + tanh((ratio * v - V(vref, vss)) / w_comp));
        I(trip, vss) <+ ddt(V(trip, vss)) + (V(trip, vss) - target) / tau_comp;

        // supply: the divider, and the reference and comparator once started
        I(vout, vss) <+ v / r_div + i_q * V(ready, vss);

        // open-drain WAKE, asserted low
        pull = 0.5 * (1.0 + tanh((V(trip, vss) - 0.5) / w_state));
        I(wake, vss) <+ V(wake, vss) * pull / r_on;
    end
endmodule
