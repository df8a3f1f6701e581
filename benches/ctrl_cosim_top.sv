// Controller with its pins packed into one input and one output vector for ngspice's d_cosim.

`timescale 1ns / 1ps

module flareg_ctrl_cosim (
    input  logic [10:0] in,   // disch_we, disch_data, trim_we, trim_data[3:0], pd, en, rst_n, clk
    output logic [6:0]  out   // disch, ready, trim[3:0], core_en
);

    flareg_ctrl ctrl (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .en        (in[2]),
        .pd        (in[3]),
        .trim_data (in[7:4]),
        .trim_we   (in[8]),
        .disch_data(in[9]),
        .disch_we  (in[10]),
        .core_en   (out[0]),
        .trim      (out[4:1]),
        .ready     (out[5]),
        .disch     (out[6])
    );

endmodule
