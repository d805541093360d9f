module lms #(
    parameter int          FINE_STEP = 2,
    parameter int          COARSE_STEP = 8,
    parameter int          SLOW_STEP_MAX = 32,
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
    input  logic        load,
    input  logic [11:0] load_gain,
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

    logic [3*DELAY+2:0] history;
    logic [2:0]         aligned;
    logic [2:0]         previous;
    logic               outside;
    logic               slow;
    logic               wrapped;
    logic               update;
    logic               lower;
    logic [12:0]        step;
    logic [12:0]        raised;
    logic [12:0]        reduced;
    logic               at_rail;

    logic [7:0]             slow_step;
    logic                   last_lower;
    logic                   slow_started;
    logic [11:0]            good_gain;
    logic [WINDOW_BITS-1:0] cycle;
    logic [WINDOW_BITS:0]   ups;
    logic [WINDOW_BITS:0]   downs;
    logic [WINDOW_BITS:0]   updates;
    logic [WINDOW_BITS:0]   drift;
    logic [WINDOW_BITS:0]   lates;
    logic                   balanced;

    assign aligned = history[3*DELAY-1 -: 3];
    assign previous = history[3*DELAY+2 -: 3];

    // dead band of 1/8 either side of one half
    assign outside = aligned != 3'b011 && aligned != 3'b100;

    // a fraction within 1/32 of an integer sweeps the residue slower than the
    // loop follows it, so the error then keeps the sign of the gain error only
    // on the edge right after a wrap, before the loop has answered the step;
    // there lms updates once a wrap with a step that doubles while the sign holds
    assign slow = frac[23:19] == 5'b00000 || frac[23:19] == 5'b11111;
    assign wrapped = previous == 3'b111 && aligned == 3'b000 || previous == 3'b000 && aligned == 3'b111;
    assign update = enable && !restore && !load && frac != '0 && (slow ? wrapped : outside);

    // late with a large residue, or early with a small one, means too much gain
    assign lower = late == aligned[2];

    assign step = slow ? 13'(slow_step) : coarse ? 13'(COARSE_STEP) : 13'(FINE_STEP);
    assign raised = {1'b0, gain} + step;
    assign reduced = {1'b0, gain} - step;
    assign at_rail = gain == GAIN_MIN || gain == GAIN_MAX;

    assign updates = ups + downs;
    assign drift = ups > downs ? ups - downs : downs - ups;

    // a sampler that reads one way on nearly every edge gives no sign to
    // correlate; the bounds are wide because near convergence the errors can
    // cluster so tightly that the trim dithers across most of them
    assign balanced = lates >= (1 << (WINDOW_BITS - 4)) && lates <= (15 << (WINDOW_BITS - 4));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            history <= '0;
        else
            history <= {history[3*DELAY-1:0], residue};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            gain <= GAIN_RESET;
        else if (load)
            gain <= load_gain;
        else if (restore)
            gain <= good_gain;
        else if (update) begin
            if (lower)
                gain <= reduced[12] || reduced < {1'b0, GAIN_MIN} ? GAIN_MIN : reduced[11:0];
            else
                gain <= raised > {1'b0, GAIN_MAX} ? GAIN_MAX : raised[11:0];
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slow_step <= 8'(FINE_STEP);
            last_lower <= 1'b0;
            slow_started <= 1'b0;
        end else if (!enable || restore || !slow) begin
            slow_step <= 8'(FINE_STEP);
            slow_started <= 1'b0;
        end else if (update) begin
            last_lower <= lower;
            slow_started <= 1'b1;
            if (slow_started && lower != last_lower)
                slow_step <= 8'(FINE_STEP);
            else if (slow_started && slow_step != 8'(SLOW_STEP_MAX))
                slow_step <= slow_step << 1;
        end

    // convergence: in a window of fine steps the gain dithers with no drift,
    // and a gain off the rails at the end of a window is kept as good
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            good_gain <= GAIN_RESET;
            cycle <= '0;
            ups <= '0;
            downs <= '0;
            lates <= '0;
            converged <= 1'b0;
        end else if (!enable || coarse || restore || load) begin
            if (load)
                good_gain <= load_gain;
            cycle <= '0;
            ups <= '0;
            downs <= '0;
            lates <= '0;
            converged <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            if (slow && update && slow_started && lower != last_lower && !at_rail)
                converged <= 1'b1;
            if (cycle == '1) begin
                ups <= '0;
                downs <= '0;
                lates <= '0;
                if (!at_rail)
                    good_gain <= gain;
                if (!slow && !at_rail && balanced && updates >= 16 && {drift, 2'b00} <= {2'b00, updates})
                    converged <= 1'b1;
            end else begin
                ups <= ups + (update && !lower);
                downs <= downs + (update && lower);
                lates <= lates + late;
            end
        end

endmodule
