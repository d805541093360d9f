module lms #(
    parameter int          FINE_STEP = 2,
    parameter int          COARSE_STEP = 8,
    parameter int          WINDOW_BITS = 8,
    parameter logic [11:0] GAIN_RESET = 12'd2400,
    parameter logic [11:0] GAIN_MIN = 12'd1024,
    parameter logic [11:0] GAIN_MAX = 12'd4095
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        coarse,
    input  logic        restore,
    input  logic        late,
    input  logic [23:0] frac,
    input  logic [2:0]  residue,
    output logic [11:0] gain,
    output logic        converged
);

    // the residue arrives two edges ahead of its own dtc edge and the sampler
    // result leaves the synchroniser two edges after it, so the residue is
    // delayed by four edges to pair both with the same edge
    localparam int DELAY = 4;

    logic [3*DELAY-1:0] history;
    logic [2:0]         aligned;
    logic               outside;
    logic               update;
    logic               lower;
    logic [12:0]        step;
    logic [12:0]        raised;
    logic [12:0]        reduced;
    logic               at_rail;

    logic [11:0]            good_gain;
    logic [WINDOW_BITS-1:0] cycle;
    logic [WINDOW_BITS:0]   ups;
    logic [WINDOW_BITS:0]   downs;
    logic [WINDOW_BITS:0]   updates;
    logic [WINDOW_BITS:0]   drift;

    assign aligned = history[3*DELAY-1 -: 3];

    // dead band of 1/8 either side of one half
    assign outside = aligned != 3'b011 && aligned != 3'b100;
    assign update = enable && !restore && frac != '0 && outside;

    // late with a large residue, or early with a small one, means too much gain
    assign lower = late == aligned[2];

    assign step = coarse ? 13'(COARSE_STEP) : 13'(FINE_STEP);
    assign raised = {1'b0, gain} + step;
    assign reduced = {1'b0, gain} - step;
    assign at_rail = gain == GAIN_MIN || gain == GAIN_MAX;

    assign updates = ups + downs;
    assign drift = ups > downs ? ups - downs : downs - ups;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            history <= '0;
        else
            history <= {history[3*DELAY-4:0], residue};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            gain <= GAIN_RESET;
        else if (restore)
            gain <= good_gain;
        else if (update) begin
            if (lower)
                gain <= reduced[12] || reduced < {1'b0, GAIN_MIN} ? GAIN_MIN : reduced[11:0];
            else
                gain <= raised > {1'b0, GAIN_MAX} ? GAIN_MAX : raised[11:0];
        end

    // convergence: in a window of fine steps the gain dithers with no drift,
    // and a gain off the rails at the end of a window is kept as good
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            good_gain <= GAIN_RESET;
            cycle <= '0;
            ups <= '0;
            downs <= '0;
            converged <= 1'b0;
        end else if (!enable || coarse || restore) begin
            cycle <= '0;
            ups <= '0;
            downs <= '0;
            converged <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            if (cycle == '1) begin
                ups <= '0;
                downs <= '0;
                if (!at_rail)
                    good_gain <= gain;
                if (!at_rail && updates >= 16 && {drift, 2'b00} <= {2'b00, updates})
                    converged <= 1'b1;
            end else begin
                ups <= ups + (update && !lower);
                downs <= downs + (update && lower);
            end
        end

endmodule
