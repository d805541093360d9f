module lms #(
    parameter int          STEP     = 2,
    parameter logic [11:0] GAIN_MIN = 12'd1024,
    parameter logic [11:0] GAIN_MAX = 12'd4095
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic [23:0] frac,
    input  logic [2:0]  residue,
    input  logic [11:0] gain_preset,
    output logic [11:0] gain
);

    // the residue arrives two edges ahead of its own dtc edge and the sampler
    // result leaves the synchroniser two edges after it, so the residue is
    // delayed by four edges to pair both with the same edge
    localparam int DELAY = 4;

    logic [3*DELAY-1:0] history;
    logic [2:0]         aligned;
    logic               outside;
    logic               lower;
    logic [12:0]        raised;
    logic [12:0]        reduced;

    assign aligned = history[3*DELAY-1 -: 3];

    // dead band of 1/8 either side of one half
    assign outside = aligned != 3'b011 && aligned != 3'b100;

    // early with a large residue, or late with a small one, means too much gain
    assign lower = early == aligned[2];

    assign raised = {1'b0, gain} + 13'(STEP);
    assign reduced = {1'b0, gain} - 13'(STEP);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            history <= '0;
        else
            history <= {history[3*DELAY-4:0], residue};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            gain <= 12'd2400;
        else if (!enable)
            gain <= gain_preset;
        else if (frac != '0 && outside) begin
            if (lower)
                gain <= reduced[12] || reduced < {1'b0, GAIN_MIN} ? GAIN_MIN : reduced[11:0];
            else
                gain <= raised > {1'b0, GAIN_MAX} ? GAIN_MAX : raised[11:0];
        end

endmodule
