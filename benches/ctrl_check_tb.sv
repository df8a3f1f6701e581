`timescale 1ns / 1ps

module ctrl_check_tb;

    localparam realtime PERIOD       = 20.0;
    localparam int      READY_CYCLES = 400;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       pd;
    logic [3:0] trim_data;
    logic       trim_we;
    wire        core_en;
    wire  [3:0] trim;
    wire        ready;

    initial begin
        #1 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    flareg_ctrl #(.READY_CYCLES(READY_CYCLES)) dut (.*);

    // CHECKS
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (core_en %b, trim %b, ready %b)", $realtime, what, core_en, trim, ready);
        end
    endtask

    // The first edge after the release may come at once, so READY rises after READY_CYCLES - 1
    // to READY_CYCLES periods.
    task automatic expect_ready(input realtime released, input string what);
        realtime delay;
        fork
            begin : wait_rise
                @(posedge ready);
            end
            begin : time_out
                #(READY_CYCLES * PERIOD + 1000);
            end
        join_any
        disable fork;
        delay = $realtime - released;
        check(ready === 1'b1, {what, ": READY rises"});
        check(delay > (READY_CYCLES - 1) * PERIOD && delay <= READY_CYCLES * PERIOD + 1.0,
              $sformatf("%s: READY %0.1f ns after the release", what, delay));
    endtask

    task automatic write_trim(input logic [3:0] code);
        @(negedge clk);
        trim_data = code;
        trim_we   = 1'b1;
        @(negedge clk);
        trim_we   = 1'b0;
        trim_data = ~code;
        check(trim === code, $sformatf("trim write of %0d", code));
    endtask

    int gated_edges = 0;
    always @(posedge dut.gated_clk) gated_edges++;

    task automatic expect_quiet_clock(input string what);
        int start_edges;
        start_edges = gated_edges;
        repeat (10) @(posedge clk);
        check(gated_edges == start_edges, {what, ": gated clock stopped"});
    endtask

    int core_en_changes = 0;
    always @(core_en) core_en_changes++;

    // SEQUENCE
    realtime released;
    int      changes;

    // Inputs stay unknown until 1 ns, as at power-up
    initial begin
        #1 {en, pd, trim_data, trim_we} = '0;
        #1 rst_n = 1'b0;
        #98 rst_n = 1'b1;
        #1;
        check(trim === 4'd8 && ready === 1'b0 && core_en === 1'b0, "reset values");

        // disabled
        expect_quiet_clock("EN low");
        write_trim(4'd3);
        expect_quiet_clock("EN low after a write");

        // release
        #7.3 en = 1'b1;
        released = $realtime;
        #0.1 check(core_en === 1'b1, "core_en follows EN");
        expect_ready(released, "first release");
        write_trim(4'd12);

        // short PD pulse between two edges
        @(posedge clk);
        #5 pd = 1'b1;
        #0.1 check(core_en === 1'b0 && ready === 1'b0, "10 ns PD pulse clears at once");
        #9.9 pd = 1'b0;
        released = $realtime;
        #0.1 check(core_en === 1'b1, "core_en returns after the PD pulse");
        expect_ready(released, "after the 10 ns PD pulse");

        // PD pulse during the count
        #(READY_CYCLES * PERIOD / 2 + 3.7);
        pd = 1'b1;
        #13 pd = 1'b0;
        released = $realtime;
        #4000 pd = 1'b1;
        #0.1 check(ready === 1'b0, "READY low before the restarted count ends");
        #13.3 pd = 1'b0;
        released = $realtime;
        expect_ready(released, "after a PD pulse during the count");

        // power-down
        #2.2 pd = 1'b1;
        #0.1 check(core_en === 1'b0 && ready === 1'b0, "PD entry");
        expect_quiet_clock("PD");
        write_trim(4'd5);
        expect_quiet_clock("PD after a write");
        #1000 check(ready === 1'b0 && trim === 4'd5, "held in PD");
        #3.1 pd = 1'b0;
        released = $realtime;
        expect_ready(released, "PD exit");
        check(trim === 4'd5, "trim kept across PD");

        // EN low while READY is high
        #11.5 en = 1'b0;
        #0.1 check(core_en === 1'b0 && ready === 1'b0, "EN low clears READY at once");
        #200 en = 1'b1;
        released = $realtime;
        expect_ready(released, "EN high again");

        // reset with PD low
        changes = core_en_changes;
        #6.6 rst_n = 1'b0;
        #0.1 check(ready === 1'b0 && trim === 4'd8, "reset clears READY and trim");
        #50 rst_n = 1'b1;
        released = $realtime;
        check(core_en_changes == changes && core_en === 1'b1, "reset leaves core_en alone");
        expect_ready(released, "reset release");

        // reset in PD
        pd = 1'b1;
        #100 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #100 check(core_en === 1'b0 && ready === 1'b0 && trim === 4'd8, "reset in PD");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
