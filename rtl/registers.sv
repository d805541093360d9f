module registers #(
    parameter logic [4:0]  N_INT_RESET = 5'd27,
    parameter logic [23:0] FRAC_RESET = 24'd2254438
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,

    output logic [4:0]  n_int,
    output logic [23:0] frac,
    output logic        lms_enable,
    output logic        offset_enable,
    output logic        band_override_enable,
    output logic [3:0]  band_override,
    output logic        scale_override_enable,
    output logic [1:0]  scale_override,
    output logic        retune_pending,
    input  logic        retune_taken,

    input  logic        lock,
    input  logic        band_fail,
    input  logic        lms_fail,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [1:0]  scale,
    input  logic [11:0] gain,
    input  logic [7:0]  trim
);

    localparam logic [3:0] CHANNEL = 4'd0;
    localparam logic [3:0] CONTROL = 4'd1;
    localparam logic [3:0] STATUS = 4'd2;
    localparam logic [3:0] CALIBRATION = 4'd3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            n_int <= N_INT_RESET;
            frac <= FRAC_RESET;
            lms_enable <= 1'b1;
            offset_enable <= 1'b1;
            band_override_enable <= 1'b0;
            band_override <= 4'd8;
            scale_override_enable <= 1'b0;
            scale_override <= 2'd1;
        end else if (we) begin
            if (addr == CHANNEL) begin
                frac <= wdata[23:0];
                n_int <= wdata[28:24];
            end
            if (addr == CONTROL) begin
                lms_enable <= wdata[0];
                offset_enable <= wdata[1];
                band_override_enable <= wdata[2];
                band_override <= wdata[7:4];
                scale_override_enable <= wdata[8];
                scale_override <= wdata[13:12];
            end
        end

    // a write in the cycle that takes the retune stays pending
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            retune_pending <= 1'b0;
        else if (we && addr == CHANNEL)
            retune_pending <= 1'b1;
        else if (retune_taken)
            retune_pending <= 1'b0;

    always_comb
        case (addr)
            CHANNEL:     rdata = {3'd0, n_int, frac};
            CONTROL:     rdata = {18'd0, scale_override, 3'd0, scale_override_enable,
                                  band_override, 1'b0, band_override_enable, offset_enable, lms_enable};
            STATUS:      rdata = {18'd0, scale, band, state, 1'b0, lms_fail, band_fail, lock};
            CALIBRATION: rdata = {8'd0, trim, 4'd0, gain};
            default:     rdata = '0;
        endcase

endmodule
