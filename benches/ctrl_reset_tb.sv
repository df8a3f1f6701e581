`timescale 1ns / 1ps

module ctrl_reset_tb;

    // One controller for each held combination of the inputs. The clock is held low, held high
    // or running at 50 MHz. trim_data and disch_data are X or Z only where their strobes are
    // low, because a write of an unknown value rightly gives an unknown register.
    localparam int CLOCK_MODES = 3;
    localparam int DATA_CASES  = 9;
    localparam int CASES       = CLOCK_MODES * 2 * 2 * DATA_CASES;

    // Every input is unknown until 1 ns, as at power-up, so that each level is reached by an edge
    logic applied = 1'b0;
    logic clk_running = 1'b0;
    logic rst_n;

    always #10 clk_running = ~clk_running;

    function automatic logic [6:0] data_case(int index);  // {disch_we, disch_data, trim_we, trim_data}
        case (index)
            0: return 7'b0_0_0_0000;
            1: return 7'b0_1_0_1111;
            2: return 7'b0_x_0_xxxx;
            3: return 7'b0_z_0_zzzz;
            4: return 7'b0_x_1_0000;
            5: return 7'b0_z_1_1111;
            6: return 7'b1_0_0_xxxx;
            7: return 7'b1_1_0_zzzz;
            default: return 7'b1_0_1_1111;
        endcase
    endfunction

    wire [CASES-1:0] core_en;
    wire [CASES-1:0] ready;
    wire [CASES-1:0] disch;
    wire [3:0]       trim [CASES];

    for (genvar index = 0; index < CASES; index++) begin : held
        localparam int CLOCK_MODE = index % CLOCK_MODES;
        localparam bit EN         = (index / CLOCK_MODES) % 2;
        localparam bit PD         = (index / CLOCK_MODES / 2) % 2;
        localparam int DATA       = index / CLOCK_MODES / 4;

        wire       held_clk = CLOCK_MODE == 0 ? 1'b0 : CLOCK_MODE == 1 ? 1'b1 : clk_running;
        wire       clk      = applied ? held_clk : 1'bx;
        wire       en       = applied ? EN : 1'bx;
        wire       pd       = applied ? PD : 1'bx;
        wire [6:0] write    = applied ? data_case(DATA) : 7'bx;

        flareg_ctrl dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .en        (en),
            .pd        (pd),
            .trim_data (write[3:0]),
            .trim_we   (write[4]),
            .disch_data(write[5]),
            .disch_we  (write[6]),
            .core_en   (core_en[index]),
            .trim      (trim[index]),
            .ready     (ready[index]),
            .disch     (disch[index])
        );
    end

    // RESET AND CHECK
    int unknown_outputs = 0;

    initial begin
        #1 applied = 1'b1;
        #1 rst_n = 1'b0;
        #103 rst_n = 1'b1;
        #200;

        for (int index = 0; index < CASES; index++) begin
            int count;
            count = $countbits({core_en[index], ready[index], trim[index], disch[index]}, 1'bx, 1'bz);
            if (count > 0) begin
                $display("unknown after reset: clock mode %0d, en %0d, pd %0d, data case %0d: core_en %b, ready %b, trim %b, disch %b",
                         index % CLOCK_MODES, (index / CLOCK_MODES) % 2, (index / CLOCK_MODES / 2) % 2,
                         index / CLOCK_MODES / 4, core_en[index], ready[index], trim[index], disch[index]);
            end
            unknown_outputs += count;
        end

        $display("cases = %0d", CASES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
