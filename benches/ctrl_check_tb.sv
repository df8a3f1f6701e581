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
    logic       disch_data;
    logic       disch_we;
    wire        core_en;
    wire  [3:0] trim;
    wire        ready;
    wire        disch;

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
            $display("FAIL at %0.1f ns: %s (core_en %b, trim %b, ready %b, disch %b)", $realtime, what, core_en, trim,
                     ready, disch);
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

    // Each write offers the other register the inverse of its value, so that a strobe reaching
    // the wrong register shows.
    task automatic write_trim(input logic [3:0] code);
        logic kept;
        @(negedge clk);
        kept       = disch;
        disch_data = ~kept;
        trim_data  = code;
        trim_we    = 1'b1;
        @(negedge clk);
        trim_we    = 1'b0;
        trim_data  = ~code;
        check(trim === code, $sformatf("trim write of %0d", code));
        check(disch === kept, $sformatf("trim write of %0d leaves DISCH at %b", code, kept));
    endtask

    task automatic write_disch(input logic value);
        logic [3:0] kept;
        @(negedge clk);
        kept       = trim;
        trim_data  = ~kept;
        disch_data = value;
        disch_we   = 1'b1;
        @(negedge clk);
        disch_we   = 1'b0;
        disch_data = ~value;
        check(disch === value, $sformatf("DISCH write of %b", value));
        check(trim === kept, $sformatf("DISCH write of %b leaves trim at %0d", value, kept));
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

    int ready_rises = 0;
    always @(posedge ready) ready_rises++;

    // SEQUENCE
    realtime released;
    int      changes;
    int      rises;

    // Inputs stay unknown until 1 ns, as at power-up
    initial begin
        #1 {en, pd, trim_data, trim_we, disch_data, disch_we} = '0;
        #1 rst_n = 1'b0;
        #98 rst_n = 1'b1;
        #1;
        check(trim === 4'd8 && ready === 1'b0 && core_en === 1'b0 && disch === 1'b1, "reset values");

        // disabled
        expect_quiet_clock("EN low");
        write_trim(4'd3);
        write_disch(1'b0);
        expect_quiet_clock("EN low after the writes");

        // release
        #7.3 en = 1'b1;
        released = $realtime;
        #0.1 check(core_en === 1'b1, "core_en follows EN");
        expect_ready(released, "first release");
        check(disch === 1'b0 && trim === 4'd3, "DISCH and trim kept across the release");
        write_trim(4'd12);
        write_disch(1'b1);
        write_disch(1'b0);
        check(ready === 1'b1, "writes leave READY high");

        // short PD pulse between two edges
        @(posedge clk);
        #5 pd = 1'b1;
        #0.1 check(core_en === 1'b0 && ready === 1'b0, "10 ns PD pulse clears at once");
        #9.9 pd = 1'b0;
        released = $realtime;
        #0.1 check(core_en === 1'b1, "core_en returns after the PD pulse");
        expect_ready(released, "after the 10 ns PD pulse");

        // PD pulse inside the count
        // The pulse must restart the count, so READY stays low for READY_CYCLES - 1 periods after
        // the pulse ends. A count that kept its value would raise READY about 4 us early.
        @(posedge clk);
        #4.4 pd = 1'b1;
        #20 pd = 1'b0;
        #(READY_CYCLES * PERIOD / 2 + 3.7);
        check(ready === 1'b0, "READY low halfway through the count, ahead of the pulse");
        rises = ready_rises;
        pd = 1'b1;
        #0.1 check(core_en === 1'b0, "PD pulse inside the count turns the core off");
        #12.9 pd = 1'b0;
        released = $realtime;
        #((READY_CYCLES - 1) * PERIOD);
        check(ready === 1'b0 && ready_rises == rises,
              $sformatf("PD pulse inside the count: READY low %0d periods after its end", READY_CYCLES - 1));
        expect_ready(released, "after a PD pulse inside the count");
        check(disch === 1'b0 && trim === 4'd12, "DISCH and trim kept across the PD pulses");

        // power-down
        #2.2 pd = 1'b1;
        #0.1 check(core_en === 1'b0 && ready === 1'b0, "PD entry");
        expect_quiet_clock("PD");
        check(disch === 1'b0, "DISCH kept in PD");
        write_trim(4'd5);
        write_disch(1'b1);
        expect_quiet_clock("PD after the writes");
        #1000 check(ready === 1'b0 && trim === 4'd5 && disch === 1'b1, "held in PD");
        #3.1 pd = 1'b0;
        released = $realtime;
        expect_ready(released, "PD exit");
        check(trim === 4'd5 && disch === 1'b1, "trim and DISCH kept across PD");

        // EN low while READY is high
        write_disch(1'b0);
        #11.5 en = 1'b0;
        #0.1 check(core_en === 1'b0 && ready === 1'b0, "EN low clears READY at once");
        #200 check(disch === 1'b0 && trim === 4'd5, "DISCH and trim kept with EN low");
        en = 1'b1;
        released = $realtime;
        expect_ready(released, "EN high again");
        check(disch === 1'b0, "DISCH kept across EN low");

        // reset with PD low
        changes = core_en_changes;
        #6.6 rst_n = 1'b0;
        #0.1 check(ready === 1'b0 && trim === 4'd8 && disch === 1'b1, "reset clears READY, trim and DISCH");
        #50 rst_n = 1'b1;
        released = $realtime;
        check(core_en_changes == changes && core_en === 1'b1, "reset leaves core_en alone");
        expect_ready(released, "reset release");

        // reset in PD
        pd = 1'b1;
        write_trim(4'd9);
        write_disch(1'b0);
        #100 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #100 check(core_en === 1'b0 && ready === 1'b0 && trim === 4'd8 && disch === 1'b1, "reset in PD");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
