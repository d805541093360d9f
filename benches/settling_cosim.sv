`timescale 1ps/1ps

// the logic and the behavioural divider in one d_cosim instance, because a process can run only
// one Icarus simulation: din = {vco, clk_ref, clk_dtc, early, window, rst_n},
// dout = {dtc_code, trim, scale, pump_en, pfd_en, vctrl_pre, vctrl_dis, divider}
module settling_cosim #(
    parameter logic [4:0]  N_INT = 5'd27,
    parameter logic [23:0] FRAC = 24'd2254438,
    parameter logic [11:0] GAIN = 12'd2408,
    parameter logic [7:0]  TRIM = 8'd128,
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  SCALE = 2'd1,
    parameter logic [23:0] RESIDUE = 24'd0,
    parameter logic        TRACKING = 1'b1,
    parameter longint      PFD_RELEASE = 64'd0
) (
    input  logic [5:0]  din,
    output logic [22:0] dout
);

    logic [31:0] codes;
    logic [0:0]  divided;

    // standby stays low in the settling run
    lindrel_ctrl_cosim #(
        .N_INT(N_INT), .FRAC(FRAC), .GAIN(GAIN), .TRIM(TRIM), .BAND(BAND), .SCALE(SCALE),
        .RESIDUE(RESIDUE), .TRACKING(TRACKING), .PFD_RELEASE(PFD_RELEASE)
    ) logic_side (
        .din({din[4:0], 1'b0}),
        .dout(codes)
    );

    divider_model divider (
        .din({din[5], codes[31:28]}),
        .dout(divided)
    );

    // only the lines that reach a block here, because d_cosim with Icarus hangs at time zero
    // on an output vector of more than 32 bits
    assign dout = {codes[27:12], codes[7:6], codes[4:1], divided};

endmodule
