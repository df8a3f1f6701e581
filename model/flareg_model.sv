// Real-number model of the flareg regulator, from its block simulations at one corner.
`timescale 1ps / 1fs

// EKV interpolation of a MOS channel current from weak to strong inversion
function automatic real ekv(input real overdrive, input real scale, input real slope);
    real x;
    x = overdrive / (2.0 * slope * 0.02585);
    if (x > 40.0)
        return scale * x * x;
    return scale * $ln(1.0 + $exp(x)) ** 2;
endfunction

// smooth max(0, x) over a width w
function automatic real softplus(input real x, input real w);
    if (x / w > 40.0)
        return x;
    return w * $ln(1.0 + $exp(x / w));
endfunction

// SLEW SINK
// Ct1 couples VOUT onto the source S of the common-gate sink, whose drain is GATE, and Ct2
// couples VOUT onto the diode P of a PMOS mirror that lifts the sink's gate G1. The sink's
// charge is paid from Ct1 at S, so S rises and cuts the sink off once VOUT stops falling.
module flareg_slew_sink #(
    parameter real CT1 = 20.9e-12,      // VOUT to S
    parameter real CS = 1.0e-12,        // S to the rest
    parameter real CT2 = 5.7e-12,       // VOUT to P
    parameter real CP = 0.47e-12,       // P to the rest
    parameter real SINK_IS = 1e-4,      // sink EKV scale
    parameter real SINK_VT = 0.5,       // sink threshold, at S = 0
    parameter real SINK_N = 1.4,        // sink slope factor, also its body factor
    parameter real SOURCE_BIAS = 10e-6, // S bias sink when saturated
    parameter real MIRROR_IS = 1e-5,    // P diode EKV scale
    parameter real MIRROR_VT = 0.7,     // P diode threshold
    parameter real MIRROR_N = 1.4,      // P diode slope factor
    parameter real MIRROR_BIAS = 10e-6, // P bias sink
    parameter real LIFT_I0 = 10e-6,     // G1 standing current
    parameter real LIFT_RATIO = 3.0,    // mirror ratio P to G1
    parameter real LIFT_B0 = 0.6,       // G1 = B0 + B1 ln(I / 1 uA) + R I
    parameter real LIFT_B1 = 0.03,
    parameter real LIFT_R = 15e3,
    parameter real LIFT_MAX = 1.6,      // G1 where the mirror leaves saturation
    parameter real LIFT_TAU = 5e-9      // G1 time constant
);
    real vs, vp, vg;                    // states: S, P and G1
    real isink, is_net, ip_net;         // sink from GATE; into S and P less their capacitors
    real ip2, lift_target;

    function automatic real lift(input real current);
        real clamped;
        clamped = current < 1e-9 ? 1e-9 : current;
        lift = LIFT_B0 + LIFT_B1 * $ln(clamped / 1e-6) + LIFT_R * clamped;
        if (lift > LIFT_MAX)
            lift = LIFT_MAX;
    endfunction

    task automatic hold(input real vs0, input real vp0, input real vg0);
        vs = vs0;
        vp = vp0;
        vg = vg0;
        isink = 0.0;
        is_net = 0.0;
        ip_net = 0.0;
    endtask

    task automatic evaluate(input real vin);
        isink = ekv(vg - SINK_VT - SINK_N * vs, SINK_IS, SINK_N);
        is_net = isink - SOURCE_BIAS * (1.0 - $exp(-(vs > 0.0 ? vs : 0.0) / 0.02585));
        ip2 = ekv(vin - vp - MIRROR_VT, MIRROR_IS, MIRROR_N);
        ip_net = ip2 - MIRROR_BIAS;
        lift_target = lift(LIFT_I0 + LIFT_RATIO * ip_net);
    endtask

    // S and P each follow VOUT through their own capacitor
    task automatic advance(input real dvout, input real dt);
        vs = vs + dt * (CT1 * dvout + is_net) / (CT1 + CS);
        vp = vp + dt * (CT2 * dvout + ip_net) / (CT2 + CP);
        vg = vg + dt * (lift_target - vg) / LIFT_TAU;
    endtask
endmodule

// REGULATOR
// States: VOUT, GATE, VC, the mirrored M1 current, the bias and the soft start, and the slew
// sink's own three. GATE and VOUT share the Miller capacitor, so they are solved together.
// The defaults are the model bench's fit at tt on the extracted core (its params.txt); the
// bench passes its own fit at each corner.
module flareg_model #(
    parameter real STEP = 10e-12,       // integration step, s
    parameter real R_SUPPLY = 1.0,      // VIN feed
    parameter real C_LOAD = 200e-12,    // on-chip decoupling at VOUT
    // pass array
    parameter real PASS_IS = 0.003128,
    parameter real PASS_VT = 0.7481,
    parameter real PASS_N = 2.167,
    // node capacitances
    parameter real C_GATE = 1.955e-12,    // GATE to VIN and ground
    parameter real C_MILLER = 3.027e-11, // GATE to VOUT
    parameter real C_OUT = 5.199e-12,     // VOUT to ground, less the coupling capacitors
    // control stage
    parameter real M1_IS = 1.127e-06,        // M1, against VOUT - VC
    parameter real M1_VT = 0.3912,
    parameter real M1_N = 0.8333,
    parameter real BOOST_IS = 2.442e-05,     // release boost beside M1
    parameter real BOOST_VT = 0.8032,
    parameter real BOOST_N = 1.156,
    parameter real MIRROR_K = 0.4918,      // GATE pull-up over M1's current
    parameter real MIRROR_TAU = 1.003e-09,   // mirror delay
    parameter real SINK_BIAS = 1.665e-05,   // Ib and the standing sinks on GATE
    parameter real PULLDOWN_GAIN = 2.061, // low-I1 pull-down per ampere of shortfall
    parameter real PULLDOWN_KNEE = 2.889e-05,
    parameter real VOUT_DRAW = 2.315e-05,   // drawn from VOUT by the amplifier and the replica
    // boost amplifier
    parameter real AMP_GAIN = 12.54,     // VC over VREF - VFB
    parameter real AMP_OFFSET = 0.6669,   // VOUT - VC at balance
    parameter real AMP_TAU = 1.267e-07,
    parameter real AMP_SLEW_UP = 7.951e+06,  // V/s
    parameter real AMP_SLEW_DOWN = 3.38e+06,
    parameter real AMP_KICK_UP = -1.432,   // share of a rising VOUT step felt at VC
    parameter real AMP_KICK_DOWN = -0.6821, // share of a falling one
    // slew sink
    parameter real CT1 = 2.089e-11,
    parameter real CS = 1.047e-12,
    parameter real CT2 = 5.697e-12,
    parameter real CP = 4.664e-13,
    parameter real SINK_IS = 0.0001419,
    parameter real SINK_VT = 0.581,
    parameter real SINK_N = 1.211,
    parameter real SOURCE_BIAS = 9.694e-06,
    parameter real SLEW_MIRROR_IS = 1.406e-05,
    parameter real SLEW_MIRROR_VT = 0.9792,
    parameter real SLEW_MIRROR_N = 1.533,
    parameter real SLEW_MIRROR_BIAS = 9.223e-06,
    parameter real LIFT_I0 = 4e-05,
    parameter real LIFT_RATIO = 3,
    parameter real LIFT_B0 = -1.687,
    parameter real LIFT_B1 = 0.6188,
    parameter real LIFT_R = 1949,
    parameter real LIFT_MAX = 1.598,
    parameter real LIFT_TAU = 3e-09,
    // divider and trim
    parameter real DIV_RATIO = 0.4999,  // VFB over VOUT at code 8
    parameter real TRIM_STEP = 0.003934,  // relative VOUT step a code
    parameter real DIV_R = 1.175e+05,
    // start-up and enable
    parameter real SOFT_START_TAU = 1.068e-06,
    parameter real BIAS_TAU = 9.128e-08,
    parameter real DISABLE_TAU = 20e-9, // GATE and VC while disabled
    parameter real IQ = 0.0002286      // from VIN, no load, enabled
) (
    input  real vdd,                    // supply ahead of the feed
    input  real vref,
    input  real iload,
    input  logic en,                    // core enable
    input  logic disch,                 // off state: 1 discharges VOUT, 0 holds it
    input  logic [3:0] trim,
    output real vin,
    output real vout,
    output real vgate,
    output real vc,
    output real iq,
    output real ipass
);
    localparam real SHARE_S = CT1 / (CT1 + CS);
    localparam real SHARE_P = CT2 / (CT2 + CP);
    localparam real C_EFF = C_LOAD + C_OUT + C_MILLER + CT1 * (1.0 - SHARE_S) + CT2 * (1.0 - SHARE_P);
    localparam real DET = C_EFF * (C_GATE + C_MILLER) - C_MILLER * C_MILLER;

    real bias, vref_soft, vfb, ratio;
    real i_m1, i_pull, i_low, i_gate, i_out, i_eff, dvout, dgate;
    real vc_target, dvc;

    flareg_slew_sink #(
        .CT1(CT1), .CS(CS), .CT2(CT2), .CP(CP),
        .SINK_IS(SINK_IS), .SINK_VT(SINK_VT), .SINK_N(SINK_N), .SOURCE_BIAS(SOURCE_BIAS),
        .MIRROR_IS(SLEW_MIRROR_IS), .MIRROR_VT(SLEW_MIRROR_VT), .MIRROR_N(SLEW_MIRROR_N),
        .MIRROR_BIAS(SLEW_MIRROR_BIAS), .LIFT_I0(LIFT_I0), .LIFT_RATIO(LIFT_RATIO),
        .LIFT_B0(LIFT_B0), .LIFT_B1(LIFT_B1), .LIFT_R(LIFT_R), .LIFT_MAX(LIFT_MAX),
        .LIFT_TAU(LIFT_TAU)
    ) sink ();

    initial begin
        vin = 1.8;
        vout = 0.0;
        vgate = 1.8;
        vc = 0.0;
        iq = 0.0;
        ipass = 0.0;
        bias = 0.0;
        vref_soft = 0.0;
        i_pull = 0.0;
        sink.hold(0.0, 1.8, 0.0);
    end

    always #(STEP * 1e12) begin
        // divider and trim
        ratio = DIV_RATIO / (1.0 + TRIM_STEP * ($itor(trim) - 8.0));
        vfb = ratio * vout;

        // bias and soft start; while disabled the ramp follows VFB
        if (en) begin
            bias = bias + STEP * (1.0 - bias) / BIAS_TAU;
            vref_soft = vref_soft + STEP * (vref - vref_soft) / SOFT_START_TAU;
        end else begin
            bias = 0.0;
            vref_soft = vfb;
        end

        // pass array, forward less reverse, and the supply feed
        ipass = ekv(vin - vgate - PASS_VT, PASS_IS, PASS_N)
              - ekv(vin - vgate - PASS_VT - PASS_N * (vin - vout), PASS_IS, PASS_N);
        iq = bias * IQ;
        vin = vdd - R_SUPPLY * (ipass + iq);

        // control stage: M1 and the release boost, the mirror's delay, Ib and the low-I1 pull-down
        i_m1 = ekv(vout - vc - M1_VT, M1_IS, M1_N) + ekv(vout - vc - BOOST_VT, BOOST_IS, BOOST_N);
        if (!en)
            i_m1 = 0.0;
        i_pull = i_pull + STEP * (MIRROR_K * i_m1 - i_pull) / MIRROR_TAU;
        i_low = PULLDOWN_GAIN * softplus(PULLDOWN_KNEE - i_pull / MIRROR_K, 1e-6);
        if (en)
            sink.evaluate(vin);
        i_gate = i_pull - bias * (SINK_BIAS + i_low) - sink.isink;

        // VOUT and GATE, with S and P folded into VOUT's equation
        i_out = ipass - iload - i_m1 - bias * VOUT_DRAW - vout / DIV_R;
        i_eff = i_out + SHARE_S * sink.is_net + SHARE_P * sink.ip_net;
        dvout = (i_eff * (C_GATE + C_MILLER) + C_MILLER * i_gate) / DET;
        dgate = (C_EFF * i_gate + C_MILLER * i_eff) / DET;
        if (!en)
            dgate = dgate + (vin - vgate) / DISABLE_TAU;

        // boost amplifier: first order and slew-limited, its balance tracking VOUT through the replica
        vc_target = vout - AMP_OFFSET + AMP_GAIN * (vref_soft - vfb);
        if (vc_target > vout)
            vc_target = vout;
        if (vc_target < 0.0)
            vc_target = 0.0;
        dvc = (vc_target - vc) / AMP_TAU;
        if (dvc > AMP_SLEW_UP * bias)
            dvc = AMP_SLEW_UP * bias;
        if (dvc < -AMP_SLEW_DOWN * bias)
            dvc = -AMP_SLEW_DOWN * bias;
        if (!en)
            dvc = (vfb - vc) / DISABLE_TAU;

        // a load cannot pull the output below VSS
        vout = vout + STEP * dvout;
        if (vout < 0.0)
            vout = 0.0;
        vgate = vgate + STEP * dgate;
        vc = vc + STEP * (dvc + (dvout > 0.0 ? AMP_KICK_UP : AMP_KICK_DOWN) * dvout);
        if (en)
            sink.advance(dvout, STEP);
        else
            sink.hold(0.0, vin, 0.0);
    end
endmodule
