`timescale 1ns / 1ps

module ctrl_model_tb;

    localparam realtime PERIOD       = 20.0;
    localparam int      READY_CYCLES = 400;
    localparam realtime READY_LIMIT  = READY_CYCLES * PERIOD + 1000.0;  // time-out of a READY wait
    localparam real     VOUT_TARGET  = 1.2;
    localparam real     READY_ERROR  = 0.030;   // VOUT from 1.2 V at READY
    localparam realtime SETTLE       = 2000.0;  // after a trim write
    localparam real     COLLAPSED    = 0.020;   // VOUT after 1 us of power-down

    // The settled model follows the divider ratio to better than 1 %, so a tenth of a four-code
    // change still tells the written code from its neighbours (a quarter of the change away).
    localparam real     TRIM_SHARE   = 0.1;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;
    logic       en;
    logic       pd;
    logic [3:0] trim_data;
    logic       trim_we;
    logic       disch_data;
    logic       disch_we;
    wire        core_en;
    wire  [3:0] trim;
    wire        ready;
    wire        disch;

    real vdd   = 1.8;
    real vref  = 0.6;
    real iload = 1e-3;
    real vin, vout, vgate, vc, iq, ipass;

    // The clock stops in whatever level it has when clock_on falls
    always #(PERIOD / 2) begin
        if (clock_on) begin
            clk = ~clk;
        end
    end

    flareg_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .pd        (pd),
        .trim_data (trim_data),
        .trim_we   (trim_we),
        .disch_data(disch_data),
        .disch_we  (disch_we),
        .core_en   (core_en),
        .trim      (trim),
        .ready     (ready),
        .disch     (disch)
    );

    flareg_model #(.STEP(50e-12)) model (
        .vdd  (vdd),
        .vref (vref),
        .iload(iload),
        .en   (core_en),
        .disch(disch),
        .trim (trim),
        .vin  (vin),
        .vout (vout),
        .vgate(vgate),
        .vc   (vc),
        .iq   (iq),
        .ipass(ipass)
    );

    // MONITORS
    realtime core_en_fell = -1.0;
    realtime ready_fell   = -1.0;
    int      core_en_changes = 0;
    int      ready_falls     = 0;

    always @(core_en) core_en_changes++;
    always @(negedge core_en) core_en_fell = $realtime;

    always @(negedge ready) begin
        ready_fell = $realtime;
        ready_falls++;
    end

    // CHECKS
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
        end
        $display("%s  %s", passed ? "PASS" : "FAIL", what);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Called 1 ns after the request, so an output that waits for a clock edge is still high
    task automatic expect_fall(input string what, input string name, input logic level, input realtime fell,
                               input realtime request);
        if (level !== 1'b0) begin
            check(1'b0, $sformatf("%s: %s still %b 1 ns after the request", what, name, level));
        end else begin
            check(fell >= request && fell - request <= 1.0,
                  $sformatf("%s: %s low %0.3f ns after the request (at most 1 ns)", what, name, fell - request));
        end
    endtask

    bit clock_seen;

    task automatic wait_clock(input bit rising);
        clock_seen = 1'b0;
        fork
            begin : edge_wait
                if (rising) begin
                    @(posedge clk);
                end else begin
                    @(negedge clk);
                end
                clock_seen = 1'b1;
            end
            begin : time_out
                #(2 * PERIOD);
            end
        join_any
        disable fork;
        if (!clock_seen) begin
            check(1'b0, $sformatf("no %s clock edge within %0.0f ns", rising ? "rising" : "falling", 2 * PERIOD));
        end
    endtask

    // Every release falls between two edges, so the 400th edge comes 7.98 to 8.00 us after it
    bit  ready_seen;
    real vout_at_ready;

    task automatic expect_ready(input realtime released, input string what);
        realtime delay;
        ready_seen = 1'b0;
        fork
            begin : rise_wait
                @(posedge ready);
                ready_seen = 1'b1;
            end
            begin : time_out
                #(READY_LIMIT);
            end
        join_any
        disable fork;
        vout_at_ready = vout;
        delay = $realtime - released;

        if (!ready_seen) begin
            check(1'b0, $sformatf("%s: READY did not rise within %0.2f us", what, READY_LIMIT / 1000.0));
            check(1'b0, $sformatf("%s: no READY to sample VOUT at", what));
        end else begin
            check(delay > (READY_CYCLES - 1) * PERIOD && delay <= READY_CYCLES * PERIOD,
                  $sformatf("%s: READY %0.4f us after the release (7.98 to 8.00 us)", what, delay / 1000.0));
            check(magnitude(vout_at_ready - VOUT_TARGET) <= READY_ERROR,
                  $sformatf("%s: VOUT %0.4f V at READY (1.2 V within 30 mV)", what, vout_at_ready));
        end
    endtask

    task automatic write_trim(input logic [3:0] code);
        wait_clock(1'b0);
        trim_data = code;
        trim_we   = 1'b1;
        wait_clock(1'b0);
        trim_we   = 1'b0;
        trim_data = ~code;
        check(trim === code, $sformatf("trim write of %0d: trim reads %0d", code, trim));
    endtask

    // SEQUENCE
    logic [3:0] trim_codes [3] = '{4'd12, 4'd4, 4'd8};
    realtime    request;
    realtime    released;
    real        vout_code8;
    real        trim_tolerance;
    real        previous;
    real        expected;
    int         falls;
    int         changes;

    initial begin
        // reset and the first release
        // Inputs stay unknown until 1 ns, as at power-up, so that the asynchronous clears see an edge.
        #1 {en, pd, trim_data, trim_we, disch_data, disch_we} = '0;
        rst_n = 1'b0;
        #102 rst_n = 1'b1;
        #1;
        check(trim === 4'd8 && ready === 1'b0 && core_en === 1'b0 && model.disch === 1'b1,
              $sformatf("reset values: trim %0d, READY %b, core_en %b, model's DISCH %b", trim, ready, core_en,
                        model.disch));

        wait_clock(1'b1);
        #7.3 en = 1'b1;
        released = $realtime;
        #1 check(core_en === 1'b1, $sformatf("first release: core_en %b 1 ns after EN", core_en));
        expect_ready(released, "first release");

        // trim writes while regulating
        #(SETTLE);
        vout_code8 = vout;
        trim_tolerance = TRIM_SHARE * 4.0 * model.TRIM_STEP * vout_code8;
        check(magnitude(vout_code8 - VOUT_TARGET) <= READY_ERROR,
              $sformatf("code 8: VOUT settles to %0.4f V (1.2 V within 30 mV)", vout_code8));

        falls = ready_falls;
        previous = vout_code8;
        foreach (trim_codes[index]) begin
            write_trim(trim_codes[index]);
            #(SETTLE);
            expected = vout_code8 * (1.0 + model.TRIM_STEP * ($itor(trim_codes[index]) - 8.0));
            check((vout - previous > 0.0) == (expected - previous > 0.0),
                  $sformatf("trim %0d: VOUT moves by %+0.2f mV, expected %+0.2f mV", trim_codes[index],
                            1e3 * (vout - previous), 1e3 * (expected - previous)));
            check(magnitude(vout - expected) <= trim_tolerance,
                  $sformatf("trim %0d: VOUT settles to %0.5f V, expected %0.5f V within %0.2f mV", trim_codes[index],
                            vout, expected, 1e3 * trim_tolerance));
            previous = vout;
        end
        check(ready === 1'b1 && ready_falls == falls,
              $sformatf("trim writes: READY %b, %0d falls of READY", ready, ready_falls - falls));

        // PD entry and exit, clock running
        wait_clock(1'b1);
        #4.1 pd = 1'b1;
        request = $realtime;
        #1;
        expect_fall("PD entry", "core_en", core_en, core_en_fell, request);
        expect_fall("PD entry", "READY", ready, ready_fell, request);
        #999;
        check(vout < COLLAPSED, $sformatf("PD entry: VOUT %0.4f V after 1 us with 1 mA (below 20 mV)", vout));
        check(core_en === 1'b0 && ready === 1'b0,
              $sformatf("PD held: core_en %b, READY %b after 1 us", core_en, ready));

        wait_clock(1'b1);
        #6.2 pd = 1'b0;
        released = $realtime;
        expect_ready(released, "PD release");

        // PD entry with the clock stopped low
        wait_clock(1'b0);
        clock_on = 1'b0;
        #50.6 pd = 1'b1;
        request = $realtime;
        #1;
        expect_fall("PD with the clock stopped", "core_en", core_en, core_en_fell, request);
        expect_fall("PD with the clock stopped", "READY", ready, ready_fell, request);
        #500;
        check(core_en === 1'b0 && ready === 1'b0 && clk === 1'b0,
              $sformatf("PD with the clock stopped: core_en %b, READY %b after 0.5 us", core_en, ready));

        clock_on = 1'b1;
        wait_clock(1'b1);
        #12.7 pd = 1'b0;
        released = $realtime;
        expect_ready(released, "PD release after the stopped clock");

        // EN low while READY is high
        wait_clock(1'b1);
        #3.3 en = 1'b0;
        request = $realtime;
        #1;
        expect_fall("EN low", "core_en", core_en, core_en_fell, request);
        expect_fall("EN low", "READY", ready, ready_fell, request);
        #200;
        wait_clock(1'b1);
        #8.9 en = 1'b1;
        released = $realtime;
        expect_ready(released, "EN high again");

        // 10 ns PD pulse between two rising edges, across the falling edge
        wait_clock(1'b1);
        #5 pd = 1'b1;
        request = $realtime;
        #1;
        expect_fall("10 ns PD pulse", "core_en", core_en, core_en_fell, request);
        expect_fall("10 ns PD pulse", "READY", ready, ready_fell, request);
        #9 pd = 1'b0;
        released = $realtime;
        #1 check(core_en === 1'b1 && ready === 1'b0,
                 $sformatf("10 ns PD pulse: core_en %b, READY %b 1 ns after its end", core_en, ready));
        expect_ready(released, "10 ns PD pulse");

        // reset with PD low and EN high, from code 12
        write_trim(4'd12);
        #(SETTLE);
        changes = core_en_changes;
        wait_clock(1'b1);
        #6.6 rst_n = 1'b0;
        request = $realtime;
        #1;
        expect_fall("reset", "READY", ready, ready_fell, request);
        check(trim === 4'd8, $sformatf("reset: trim %0d 1 ns after rst_n falls", trim));
        #999 rst_n = 1'b1;
        released = $realtime;
        expect_ready(released, "reset release");
        check(core_en === 1'b1 && core_en_changes == changes,
              $sformatf("reset: core_en %b, %0d changes of core_en from reset to READY", core_en,
                        core_en_changes - changes));
        check(magnitude(vout_at_ready - vout_code8) <= trim_tolerance,
              $sformatf("reset: VOUT %0.5f V at READY, code 8 gave %0.5f V, within %0.2f mV", vout_at_ready,
                        vout_code8, 1e3 * trim_tolerance));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
