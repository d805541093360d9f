module lindrel_ctrl (
    input  logic        clk_ref,
    input  logic        clk_dtc,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  band_preset,
    input  logic [4:0]  n_int,
    input  logic [23:0] frac,
    input  logic [11:0] gain_preset,
    input  logic [7:0]  trim_preset,
    input  logic [1:0]  scale_preset,
    input  logic        lms_enable,
    input  logic        offset_enable,
    output logic [3:0]  p,
    output logic [7:0]  dtc_code,
    output logic [7:0]  trim,
    output logic [3:0]  band,
    output logic [1:0]  scale,
    output logic        ring_en,
    output logic        pump_en,
    output logic        vctrl_pre,
    output logic        vctrl_dis
);

    localparam int RESIDUE_BITS = 12;

    logic        ref_rst_n;
    logic        dtc_rst_n;
    logic        early_sync;
    logic        lms_on;
    logic        offset_on;
    logic [23:0] residue;
    logic [11:0] gain;

    // reset release per domain
    synchroniser ref_reset (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    synchroniser dtc_reset (.clk(clk_dtc), .rst_n(rst_n), .d(1'b1), .q(dtc_rst_n));

    // clk_ref domain
    startup startup (
        .clk(clk_ref),
        .rst_n(ref_rst_n),
        .ring_en(ring_en),
        .vctrl_dis(vctrl_dis),
        .pump_en(pump_en)
    );

    assign vctrl_pre = 1'b0;
    assign band = band_preset;
    assign scale = scale_preset;

    // crossings into clk_dtc
    synchroniser early_cross (.clk(clk_dtc), .rst_n(dtc_rst_n), .d(early), .q(early_sync));
    synchroniser lms_cross (.clk(clk_dtc), .rst_n(dtc_rst_n), .d(lms_enable), .q(lms_on));
    synchroniser offset_cross (.clk(clk_dtc), .rst_n(dtc_rst_n), .d(offset_enable), .q(offset_on));

    // fractional path
    accumulator accumulator (
        .clk(clk_dtc),
        .rst_n(dtc_rst_n),
        .n_int(n_int),
        .frac(frac),
        .residue(residue),
        .p(p)
    );

    dtc_code #(.RESIDUE_BITS(RESIDUE_BITS)) code_register (
        .clk(clk_dtc),
        .rst_n(dtc_rst_n),
        .residue(residue[23 -: RESIDUE_BITS]),
        .gain(gain),
        .code(dtc_code)
    );

    // calibration
    offset_loop offset_loop (
        .clk(clk_dtc),
        .rst_n(dtc_rst_n),
        .enable(offset_on),
        .early(early_sync),
        .trim_preset(trim_preset),
        .trim(trim)
    );

    lms lms (
        .clk(clk_dtc),
        .rst_n(dtc_rst_n),
        .enable(lms_on),
        .early(early_sync),
        .frac(frac),
        .residue(residue[23:21]),
        .gain_preset(gain_preset),
        .gain(gain)
    );

endmodule
