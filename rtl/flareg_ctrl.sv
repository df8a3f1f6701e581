// Power-down, trim, discharge and ready controller of the flareg regulator.

`timescale 1ns / 1ps

module flareg_ctrl #(
    parameter int READY_CYCLES = 400  // clock edges from the release to READY
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic [3:0] trim_data,
    input  logic       trim_we,
    input  logic       disch_data,
    input  logic       disch_we,
    output logic       core_en,
    output logic [3:0] trim,
    output logic       ready,
    output logic       disch   // 1 discharges the output while disabled, 0 holds it
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(READY_CYCLES - 3);

    // CORE ENABLE
    // No clock on this path, so that PD or EN low turns the core off at once.
    assign core_en = en & ~pd;

    // CLOCK GATE
    // The trim and discharge registers must still take a write in power-down, so trim_we and
    // disch_we open the gate too. core_en reaches the gate's latch asynchronously and can give
    // one runt clock pulse at an entry or a release. Only armed has its data unlike its output
    // then, and started resolves it.
    logic gated_clk;

    flareg_ctrl_clock_gate clock_gate (
        .clk      (clk),
        .enable   (core_en | trim_we | disch_we),
        .gated_clk(gated_clk)
    );

    // TRIM REGISTER
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 4'd8;
        end else if (trim_we) begin
            trim <= trim_data;
        end
    end

    // DISCHARGE REGISTER
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            disch <= 1'b1;
        end else if (disch_we) begin
            disch <= disch_data;
        end
    end

    // RELEASE SYNCHRONISER AND READY COUNT
    // Everything below clears asynchronously while the core is off or in reset. The release is
    // asynchronous to clk, so armed may go metastable and only started lets the count run.
    logic                  clear_n;
    logic                  armed;
    logic                  started;
    logic [COUNT_BITS-1:0] count;

    assign clear_n = rst_n & core_en;

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            armed   <= 1'b0;
            started <= 1'b0;
            count   <= '0;
            ready   <= 1'b0;
        end else begin
            armed   <= 1'b1;
            started <= armed;
            if (started && !ready) begin
                count <= count + 1'b1;
                ready <= (count == LAST_COUNT);
            end
        end
    end

    initial begin
        if (READY_CYCLES < 4) begin
            $fatal(1, "READY_CYCLES must be at least 4");
        end
    end

endmodule

// Glitch-free clock gate: a latch open while clk is low, then an AND. Synthesis takes the kit's
// integrated cell, so that timing sees one clock-gating check in place of a latch loop.
module flareg_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) begin
            enable_latched = enable;
        end
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
