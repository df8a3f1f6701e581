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

// smooth step from 0 to 1 over a width w around x = 0
function automatic real logistic(input real x, input real w);
    if (x / w < -40.0)
        return 0.0;
    return 1.0 / (1.0 + $exp(-x / w));
endfunction

function automatic real clamp(input real x, input real low, input real high);
    if (x < low)
        return low;
    if (x > high)
        return high;
    return x;
endfunction

// SLEW SINK
// Ct1 couples VOUT onto the source S of the common-gate sink, whose drain is GATE, and Ct2
// couples VOUT onto the diode P of a PMOS mirror that lifts the sink's gate G1. The sink's
// charge is paid from Ct1 at S, so S rises and cuts the sink off once VOUT stops falling.
module flareg_slew_sink #(
    parameter real CT1 = 20.9e-12,          // VOUT to S
    parameter real CS = 1.0e-12,            // S to the rest
    parameter real CT2 = 5.7e-12,           // VOUT to P
    parameter real CP = 0.47e-12,           // P to the rest
    parameter real SINK_IS = 1e-4,          // sink EKV scale
    parameter real SINK_VT = 0.5,           // sink threshold, at S = 0
    parameter real SINK_N = 1.4,            // sink slope factor, also its body factor
    parameter real SOURCE_BIAS = 10e-6,     // S bias sink when saturated
    parameter real MIRROR_IS = 1e-5,        // P diode EKV scale
    parameter real MIRROR_VT = 0.7,         // P diode threshold
    parameter real MIRROR_N = 1.4,          // P diode slope factor
    parameter real MIRROR_BIAS = 10e-6,     // P bias sink
    parameter real LIFT_I0 = 10e-6,         // G1 standing current
    parameter real LIFT_RATIO = 3.0,        // mirror ratio P to G1 during a dip
    parameter real LIFT_B0 = 0.6,           // G1 = B0 + B1 ln(I / 1 uA) + R I
    parameter real LIFT_B1 = 0.03,
    parameter real LIFT_R = 15e3,
    parameter real LIFT_MAX = 1.6,          // G1 where the mirror leaves saturation
    parameter real LIFT_TAU = 5e-9          // G1 time constant
);
    real vs, vp, vg;                    // states: S, P and G1
    real isink, is_net, ip_net;         // sink from GATE; into S and P less their capacitors
    real ip2, lift_target;

    function automatic real lift(input real current);
        real clamped;
        clamped = current < 1e-9 ? 1e-9 : current;
        lift = clamp(LIFT_B0 + LIFT_B1 * $ln(clamped / 1e-6) + LIFT_R * clamped, 0.0, LIFT_MAX);
    endfunction

    task automatic hold(input real vs0, input real vp0, input real vg0);
        vs = vs0;
        vp = vp0;
        vg = vg0;
        isink = 0.0;
        is_net = 0.0;
        ip_net = 0.0;
    endtask

    // the bias sinks and G1's standing current scale with the bias
    task automatic evaluate(input real vin, input real bias);
        isink = ekv(vg - SINK_VT - SINK_N * vs, SINK_IS, SINK_N);
        is_net = isink - bias * SOURCE_BIAS * (1.0 - $exp(-(vs > 0.0 ? vs : 0.0) / 0.02585));
        ip2 = ekv(vin - vp - MIRROR_VT, MIRROR_IS, MIRROR_N);
        ip_net = ip2 - bias * MIRROR_BIAS;
        lift_target = lift(bias * LIFT_I0 + LIFT_RATIO * ip_net);
    endtask

    // S and P each follow VOUT through their own capacitor. Their junctions keep them within
    // a diode drop of the rails.
    task automatic advance(input real dvout, input real dt, input real vin);
        vs = clamp(vs + dt * (CT1 * dvout + is_net) / (CT1 + CS), -0.5, vin + 0.5);
        vp = clamp(vp + dt * (CT2 * dvout + ip_net) / (CT2 + CP), -0.5, vin + 0.5);
        vg = vg + dt * (lift_target - vg) / LIFT_TAU;
    endtask
endmodule

// REGULATOR
// States: VOUT, GATE, VC, the mirrored M1 current, the bias and the soft start, and the slew
// sink's own three. GATE and VOUT share the Miller capacitor, so they are solved together.
// The defaults are the model bench's fit at tt on the extracted core (model/params/tt.svh);
// the other corners' fits are in model/params as well.
module flareg_model #(
    parameter real STEP = 10e-12,           // integration step, s
    parameter real R_SUPPLY = 1.0,          // VIN feed
    parameter real C_LOAD = 200e-12,        // on-chip decoupling at VOUT
    // pass array
    parameter real PASS_IS = 0.003129,
    parameter real PASS_VT = 0.7481,
    parameter real PASS_N = 2.167,
    parameter real PASS_LEAK = 7.357e-10,   // off-state leakage into VOUT at zero source-drain voltage
    parameter real PASS_LEAK_V = 0.3653,    // its growth with the source-drain voltage, V per e-fold
    // node capacitances
    parameter real C_GATE = 2.166e-12,      // GATE to VIN and ground
    parameter real C_MILLER = 3.024e-11,    // GATE to VOUT
    parameter real C_OUT = 5.253e-12,       // VOUT to ground, less the coupling capacitors
    // control stage
    parameter real M1_IS = 1.97e-06,        // M1, against VOUT - VC
    parameter real M1_VT = 0.407,
    parameter real M1_N = 1.067,
    parameter real BOOST_IS = 2.623e-05,    // release boost beside M1
    parameter real BOOST_VT = 0.8044,
    parameter real BOOST_N = 1.2,
    parameter real MIRROR_K = 0.492,        // GATE pull-up over M1's current
    parameter real MIRROR_TAU = 1.026e-09,  // mirror delay
    parameter real SINK_BIAS = 9.712e-06,   // Ib and the standing sinks on GATE, less the slew sink
    parameter real PULLDOWN_GAIN = 2.062,   // low-I1 pull-down per ampere of shortfall
    parameter real PULLDOWN_KNEE = 2.912e-05,
    parameter real VOUT_DRAW = 2.271e-05,   // drawn from VOUT by the amplifier and the replica
    // boost amplifier
    parameter real AMP_GAIN = 15.11,        // VC over VREF - VFB
    parameter real AMP_OFFSET = 0.6715,     // VOUT - VC at balance
    parameter real AMP_TAU = 1.655e-07,
    parameter real AMP_SLEW_UP = 7.332e+06, // V/s
    parameter real AMP_SLEW_DOWN = 3.163e+06,
    parameter real AMP_KICK_UP = -1.287,    // share of a rising VOUT step felt at VC
    parameter real AMP_KICK_DOWN = -0.5617, // share of a falling one
    // slew sink
    parameter real CT1 = 2.089e-11,
    parameter real CS = 1.047e-12,
    parameter real CT2 = 5.694e-12,
    parameter real CP = 4.697e-13,
    parameter real SINK_IS = 0.0001419,
    parameter real SINK_VT = 0.581,
    parameter real SINK_N = 1.211,
    parameter real SOURCE_BIAS = 9.694e-06,
    parameter real SLEW_MIRROR_IS = 1.406e-05,
    parameter real SLEW_MIRROR_VT = 0.9792,
    parameter real SLEW_MIRROR_N = 1.533,
    parameter real SLEW_MIRROR_BIAS = 9.223e-06,
    parameter real LIFT_I0 = 9.711e-06,
    parameter real LIFT_RATIO = 2.966,
    parameter real LIFT_B0 = 0.4416,
    parameter real LIFT_B1 = 0.03526,
    parameter real LIFT_R = 1.513e+04,
    parameter real LIFT_MAX = 1.598,
    parameter real LIFT_TAU = 8e-09,
    // divider and trim
    parameter real DIV_RATIO = 0.4999,      // VFB over VOUT at code 8
    parameter real TRIM_STEP = 0.003934,    // relative VOUT step a code
    parameter real DIV_R = 1.175e+05,
    // start-up, supply and enable
    parameter real SOFT_START_TAU = 1.084e-06,
    parameter real BIAS_TAU = 8.575e-08,
    parameter real BIAS_VIN = 0.949,        // VIN at which the bias starts
    parameter real BIAS_WIDTH = 0.01,       // and the width of its start
    parameter real DISABLE_TAU = 20e-9,     // GATE and VC while disabled
    parameter real I_CORE = 0.0001511,      // from VIN into the core beside the pass array, no load
    parameter real R_DISCH = 56.81,         // discharge switch at low VOUT
    parameter real V_DISCH = 0.4287         // VOUT at which the switch's current is half of VOUT / R_DISCH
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
    output real iq,                     // from VIN into the core, beside the pass array
    output real ipass
);
    localparam real SHARE_S = CT1 / (CT1 + CS);
    localparam real SHARE_P = CT2 / (CT2 + CP);
    localparam real C_EFF = C_LOAD + C_OUT + C_MILLER + CT1 * (1.0 - SHARE_S) + CT2 * (1.0 - SHARE_P);
    localparam real DET = C_EFF * (C_GATE + C_MILLER) - C_MILLER * C_MILLER;
    localparam real C_OFF = C_LOAD + C_OUT + CT1 + CT2;  // VOUT while disabled, S and P held
    localparam real THERMAL = 0.02585;

    real v_in, v_out, v_gate, v_c;      // states behind the outputs
    real bias, headroom, vref_soft, vfb, ratio;
    real i_pass, i_core, i_disch;
    real i_m1, i_pull, i_low, i_gate, i_out, i_eff, dvout, dgate;
    real vc_target, dvc;
    real nan;
    logic unknown;

    flareg_slew_sink #(
        .CT1(CT1), .CS(CS), .CT2(CT2), .CP(CP),
        .SINK_IS(SINK_IS), .SINK_VT(SINK_VT), .SINK_N(SINK_N), .SOURCE_BIAS(SOURCE_BIAS),
        .MIRROR_IS(SLEW_MIRROR_IS), .MIRROR_VT(SLEW_MIRROR_VT), .MIRROR_N(SLEW_MIRROR_N),
        .MIRROR_BIAS(SLEW_MIRROR_BIAS), .LIFT_I0(LIFT_I0), .LIFT_RATIO(LIFT_RATIO),
        .LIFT_B0(LIFT_B0), .LIFT_B1(LIFT_B1), .LIFT_R(LIFT_R), .LIFT_MAX(LIFT_MAX),
        .LIFT_TAU(LIFT_TAU)
    ) sink ();

    // pass array, forward less reverse, with its leakage either way
    function automatic real pass_current(input real vsource, input real vg, input real vdrain);
        real vds, spread, leak;
        vds = vsource - vdrain;
        spread = vds < 0.0 ? -vds : vds;
        leak = PASS_LEAK * $exp(spread / PASS_LEAK_V) * (1.0 - $exp(-spread / THERMAL));
        return ekv(vsource - vg - PASS_VT, PASS_IS, PASS_N)
             - ekv(vsource - vg - PASS_VT - PASS_N * vds, PASS_IS, PASS_N) + (vds < 0.0 ? -leak : leak);
    endfunction

    initial begin
        nan = $bitstoreal(64'h7FF8000000000000);
        v_in = 1.8;
        v_out = 0.0;
        v_gate = 1.8;
        v_c = 0.0;
        i_pass = 0.0;
        i_core = 0.0;
        bias = 0.0;
        vref_soft = 0.0;
        i_pull = 0.0;
        sink.hold(0.0, 1.8, 0.0);
    end

    always #(STEP * 1e12) begin
        // An unknown enable, off-state or trim input leaves the states as they are and the
        // outputs at NaN, so that a missing reset or tie-off cannot pass for a working supply.
        unknown = (^{en, disch, trim}) === 1'bx;
        if (!unknown) begin
            // DIVIDER AND TRIM
            ratio = DIV_RATIO / (1.0 + TRIM_STEP * ($itor(trim) - 8.0));
            vfb = ratio * v_out;

            // BIAS, SOFT START AND SUPPLY HEADROOM
            // While disabled the ramp follows VFB.
            headroom = logistic(v_in - BIAS_VIN, BIAS_WIDTH);
            if (en) begin
                bias = bias + STEP * (headroom - bias) / BIAS_TAU;
                vref_soft = vref_soft + STEP * (vref - vref_soft) / SOFT_START_TAU;
            end else begin
                bias = 0.0;
                vref_soft = vfb;
            end

            // SUPPLY FEED
            // VIN moves half way to its target each step, which keeps the feed stable for a
            // pass conductance up to 3 / R_SUPPLY.
            i_core = bias * I_CORE;
            i_pass = pass_current(v_in, v_gate, v_out);
            v_in = v_in + 0.5 * (vdd - R_SUPPLY * (i_pass + i_core) - v_in);
            if (v_in < 0.0)
                v_in = 0.0;

            if (en) begin
                // CONTROL STAGE
                // M1 and the release boost, the mirror's delay, Ib and the low-I1 pull-down
                i_m1 = ekv(v_out - v_c - M1_VT, M1_IS, M1_N) + ekv(v_out - v_c - BOOST_VT, BOOST_IS, BOOST_N);
                i_pull = i_pull + STEP * (MIRROR_K * i_m1 - i_pull) / MIRROR_TAU;
                i_low = PULLDOWN_GAIN * softplus(PULLDOWN_KNEE - i_pull / MIRROR_K, 1e-6);
                sink.evaluate(v_in, bias);
                i_gate = i_pull - bias * (SINK_BIAS + i_low) - sink.isink;

                // VOUT AND GATE
                // S and P are folded into VOUT's equation.
                i_disch = 0.0;
                i_out = i_pass - iload - i_m1 - bias * VOUT_DRAW - v_out / DIV_R;
                i_eff = i_out + SHARE_S * sink.is_net + SHARE_P * sink.ip_net;
                dvout = (i_eff * (C_GATE + C_MILLER) + C_MILLER * i_gate) / DET;
                dgate = (C_EFF * i_gate + C_MILLER * i_eff) / DET;

                // BOOST AMPLIFIER
                // First order and slew-limited, its balance tracking VOUT through the replica
                vc_target = clamp(v_out - AMP_OFFSET + AMP_GAIN * (vref_soft - vfb), 0.0, v_out);
                dvc = clamp((vc_target - v_c) / AMP_TAU, -AMP_SLEW_DOWN * bias, AMP_SLEW_UP * bias);
                dvc = dvc + (dvout > 0.0 ? AMP_KICK_UP : AMP_KICK_DOWN) * dvout;
            end else begin
                // OFF STATE
                // M1, the replica and the divider are cut and the Miller capacitor's GATE plate
                // is open or of no account, so VOUT keeps its own capacitors with S and P held.
                // GATE returns to VIN and VC follows VFB. DISCH adds the discharge switch.
                i_m1 = 0.0;
                i_pull = i_pull - STEP * i_pull / MIRROR_TAU;
                i_disch = disch ? (v_out / R_DISCH) / (1.0 + v_out / V_DISCH) : 0.0;
                i_out = i_pass - iload - i_disch;
                dvout = i_out / C_OFF;
                dgate = (v_in - v_gate) / DISABLE_TAU;
                dvc = (vfb - v_c) / DISABLE_TAU;
            end

            // INTEGRATION
            // A load cannot pull the output below VSS, and GATE and VC stay within the rails.
            v_out = v_out + STEP * dvout;
            if (v_out < 0.0)
                v_out = 0.0;
            v_gate = clamp(v_gate + STEP * dgate, 0.0, v_in);
            v_c = clamp(v_c + STEP * dvc, 0.0, v_in);
            if (en)
                sink.advance(dvout, STEP, v_in);
            else
                sink.hold(0.0, v_in, 0.0);
        end

        vin = unknown ? nan : v_in;
        vout = unknown ? nan : v_out;
        vgate = unknown ? nan : v_gate;
        vc = unknown ? nan : v_c;
        iq = unknown ? nan : i_core;
        ipass = unknown ? nan : i_pass;
    end
endmodule
