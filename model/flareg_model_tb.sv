// Self-checking cases of the regulator model, one case a run, chosen with +case=NAME.
`timescale 1ns / 1ps

module flareg_model_tb;

    parameter real STEP = 50e-12;
    parameter real VDD = 1.8;

    localparam real     LOAD          = 1e-3;
    localparam real     SETTLE_ERROR  = 0.030;  // ramp and brown-out against a plain start, V
    localparam realtime DISCHARGE_MAX = 2000.0; // VOUT below 0.1 V after the disable edge
    localparam real     HOLD_DRIFT    = 0.5e-3; // held VOUT against its own leakage, V

    real        vdd = VDD;
    real        vref = 0.6;
    real        iload = 0.0;
    real        load = 0.0;                     // drawn in full above 0.3 V, as a powered circuit would
    logic       en = 1'b0;
    logic       disch = 1'b1;
    logic [3:0] trim = 4'd8;
    real        vin, vout, vgate, vc, iq, ipass;

    flareg_model #(`FLAREG_MODEL_PARAMS, .STEP(STEP)) dut (.*);

    always @(vout) begin
        if (vout == vout)
            iload = load * (vout > 0.3 ? 1.0 : (vout > 0.0 ? vout / 0.3 : 0.0));
        else
            iload = load;
    end

    // CHECKS
    int  checks = 0;
    int  failures = 0;
    int  nonfinite = 0;
    bit  watch = 1'b1;                          // cleared while an input is deliberately unknown
    real lowest_vin = VDD;

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed)
            failures++;
        $display("%s  %s", passed ? "PASS" : "FAIL", what);
    endtask

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always #1 begin
        if (watch && !(finite(vin) && finite(vout) && finite(vgate) && finite(vc) && finite(iq) && finite(ipass))) begin
            nonfinite++;
            if (nonfinite <= 5)
                $display("FAIL  non-finite output at %0.3f us: vin %g vout %g vgate %g vc %g iq %g ipass %g",
                         $realtime / 1000.0, vin, vout, vgate, vc, iq, ipass);
        end
        if (vin < lowest_vin)
            lowest_vin = vin;
    end

    // STIMULUS HELPERS
    task automatic ramp_supply(input real target, input realtime duration);
        real start;
        int  count;
        start = vdd;
        count = int'(duration);
        for (int k = 1; k <= count; k++) begin
            #1 vdd = start + (target - start) * k / count;
        end
    endtask

    task automatic average_vout(input realtime duration, output real mean);
        real sum;
        int  count;
        sum = 0.0;
        count = int'(duration);
        for (int k = 0; k < count; k++) begin
            #1 sum += vout;
        end
        mean = sum / count;
    endtask

    function automatic bit known(input real value);
        return finite(value);
    endfunction

    // CASES
    string name;
    real   vout_before, vout_after, expected, charge, settled;
    realtime disabled_at;

    initial begin
        if (!$value$plusargs("case=%s", name))
            name = "none";
        $display("case %s", name);

        // VIN from 0 to 1.8 V in 10 us with EN high, against a plain start at 1.8 V
        if (name == "ramp") begin
            vdd = 0.0;
            load = LOAD;
            en = 1'b1;
            ramp_supply(VDD, 10000.0);
            #14000;
            average_vout(1000.0, vout_after);
            $display("ramp_vout_v = %.6f", vout_after);
        end

        // EN high at a fixed 1.0 V, below the regulated output and, at ss_cold, below the bias's start
        else if (name == "low_supply") begin
            vdd = 1.0;
            load = LOAD;
            en = 1'b1;
            #6000;
            check(vout >= 0.0 && vout <= vin && vgate >= 0.0 && vgate <= vin,
                  $sformatf("low supply: VOUT %0.4f V and GATE %0.4f V within VIN %0.4f V", vout, vgate, vin));
        end

        // plain start at 1 mA from EN at 1 us, then VIN to 1.0 V in 1 us for 10 us and back in 1 us
        else if (name == "brownout") begin
            load = LOAD;
            #1000 en = 1'b1;
            #10000;
            average_vout(1000.0, settled);
            $display("settled_vout_v = %.6f", settled);
            ramp_supply(1.0, 1000.0);
            #10000;
            ramp_supply(VDD, 1000.0);
            #9000;
            average_vout(1000.0, vout_after);
            $display("brownout_vout_v = %.6f", vout_after);
            check(magnitude(vout_after - settled) <= SETTLE_ERROR,
                  $sformatf("brown-out: VOUT %0.4f V 10 us after VIN returns, %0.4f V before", vout_after, settled));
            check(lowest_vin < 1.01, $sformatf("brown-out: VIN reached %0.4f V", lowest_vin));
        end

        // discharge state: the switch takes the output below 0.1 V and holds it there
        else if (name == "discharge") begin
            #500 en = 1'b1;
            #8000;
            vout_before = vout;
            disch = 1'b1;
            en = 1'b0;
            disabled_at = $realtime;
            wait (vout < 0.1 || $realtime - disabled_at > DISCHARGE_MAX);
            check(vout < 0.1, $sformatf("discharge: VOUT %0.4f V %0.1f ns after the edge, from %0.4f V",
                                        vout, $realtime - disabled_at, vout_before));
            #10000;
            check(vout < 0.1, $sformatf("discharge: VOUT %0.4f V 10 us later", vout));
            check(iq == 0.0, $sformatf("discharge: core current %g A", iq));
        end

        // hold state: only the pass array's leakage moves the output
        else if (name == "hold") begin
            #500 en = 1'b1;
            #8000;
            disch = 1'b0;
            en = 1'b0;
            #1000;
            vout_before = vout;
            charge = 0.0;
            for (int k = 0; k < 10000; k++) begin
                #1 charge += ipass * 1e-9;
            end
            vout_after = vout;
            expected = vout_before + charge / (dut.C_LOAD + dut.C_OUT + dut.CT1 + dut.CT2);
            $display("hold_drift_mv = %.4f", 1e3 * (vout_after - vout_before));
            check(magnitude(vout_after - expected) <= HOLD_DRIFT + 0.05 * magnitude(expected - vout_before),
                  $sformatf("hold: VOUT %0.5f V after 10 us, %0.5f V from the pass leakage alone", vout_after, expected));
            check(iq == 0.0, $sformatf("hold: core current %g A", iq));
        end

        // X on each control input in turn gives NaN, and the model resumes once it is known
        else if (name == "unknown") begin
            #500 en = 1'b1;
            #15000;
            vout_before = vout;
            watch = 1'b0;
            en = 1'bx;
            #20 check(!known(vout), $sformatf("EN unknown: VOUT %g", vout));
            en = 1'b1;
            disch = 1'bx;
            #20 check(!known(vout), $sformatf("DISCH unknown: VOUT %g", vout));
            disch = 1'b1;
            trim = 4'b1x00;
            #20 check(!known(vout), $sformatf("TRIM unknown: VOUT %g", vout));
            trim = 4'b10z0;
            #20 check(!known(vout), $sformatf("TRIM floating: VOUT %g", vout));
            // the controller forms core_en as en & ~pd, so an unknown PD reaches EN the same way
            en = 1'b1 & ~1'bx;
            #20 check(!known(vout), $sformatf("EN from an unknown PD: VOUT %g", vout));
            en = 1'b1;
            trim = 4'd8;
            #2 watch = 1'b1;
            #1000 check(known(vout) && magnitude(vout - vout_before) < 0.01,
                        $sformatf("inputs known again: VOUT %0.4f V, %0.4f V before", vout, vout_before));
        end

        else begin
            check(1'b0, $sformatf("no case %s", name));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("nonfinite_outputs = %0d", nonfinite);
        $finish;
    end

endmodule
