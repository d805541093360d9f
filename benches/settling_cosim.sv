`timescale 1ps/1ps

// the logic and the behavioural divider in one d_cosim instance, because a process can run only
// one Icarus simulation: din = {vco, clk_ref, clk_dtc, early, rst_n}, dout = {logic, divider}
module settling_cosim #(
    parameter logic [4:0]  N_INT = 5'd27,
    parameter logic [23:0] FRAC = 24'd2254438,
    parameter logic [11:0] GAIN = 12'd2408,
    parameter logic [7:0]  TRIM = 8'd128,
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  SCALE = 2'd1,
    parameter logic        LMS = 1'b0,
    parameter logic        OFFSET = 1'b0,
    parameter logic        START_RUNNING = 1'b0
) (
    input  logic [4:0]  din,
    output logic [30:0] dout
);

    logic [29:0] codes;
    logic [0:0]  divided;

    lindrel_ctrl_cosim #(
        .N_INT(N_INT), .FRAC(FRAC), .GAIN(GAIN), .TRIM(TRIM), .BAND(BAND), .SCALE(SCALE),
        .LMS(LMS), .OFFSET(OFFSET), .START_RUNNING(START_RUNNING)
    ) logic_side (
        .din(din[3:0]),
        .dout(codes)
    );

    divider_model divider (
        .din({din[4], codes[29:26]}),
        .dout(divided)
    );

    assign dout = {codes, divided};

endmodule
