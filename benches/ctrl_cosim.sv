`timescale 1ps/1ps

module lindrel_ctrl_cosim #(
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
    input  logic [3:0]  din,
    output logic [29:0] dout
);

    logic [3:0] p;
    logic [7:0] dtc_code;
    logic [7:0] trim;
    logic [3:0] band;
    logic [1:0] scale;
    logic       ring_en;
    logic       pump_en;
    logic       vctrl_pre;
    logic       vctrl_dis;

    // a preset start clears the registers with a reset from 1 to 2 ps, late enough for every
    // flop to see its edge, and holds the start-up outputs at their running values, as the
    // sequencer leaves them, until the bench asserts rst_n itself
    logic power_on = 1'b0;
    logic hold = START_RUNNING;

    initial begin
        #1 power_on = 1'b1;
        #1 power_on = 1'b0;
    end

    always @(negedge din[0])
        if ($time > 10)
            hold = 1'b0;

    // one vector each way keeps the node order, because vlnggen reorders
    // separate ports; d_cosim gives the first node of a list the msb
    lindrel_ctrl ctrl (
        .clk_ref(din[3]),
        .clk_dtc(din[2]),
        .early(din[1]),
        .rst_n(din[0] && !power_on),
        .band_preset(BAND),
        .n_int(N_INT),
        .frac(FRAC),
        .gain_preset(GAIN),
        .trim_preset(TRIM),
        .scale_preset(SCALE),
        .lms_enable(LMS),
        .offset_enable(OFFSET),
        .p(p),
        .dtc_code(dtc_code),
        .trim(trim),
        .band(band),
        .scale(scale),
        .ring_en(ring_en),
        .pump_en(pump_en),
        .vctrl_pre(vctrl_pre),
        .vctrl_dis(vctrl_dis)
    );

    // complements, because each line enters its block through a kit inverter
    assign dout = ~{p, dtc_code, trim, band, scale, ring_en || hold, pump_en || hold,
                    vctrl_pre && !hold, vctrl_dis && !hold};

endmodule
