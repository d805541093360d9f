module offset_loop #(
    parameter int SEARCH_BITS = 5,
    parameter int TRACK_BITS = 5,
    parameter int FAST_STEP = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search,
    input  logic       enable,
    input  logic       late,
    output logic [7:0] trim,
    output logic       done
);

    logic [TRACK_BITS-1:0] cycle;
    logic [TRACK_BITS:0]   count;
    logic [TRACK_BITS:0]   total;
    logic                  searching;
    logic [2:0]            bit_index;
    logic                  window_end;
    logic                  mostly_late;
    logic                  mostly_early;
    logic [7:0]            step;
    logic                  last_up;
    logic [8:0]            lowered;
    logic [8:0]            raised;

    assign total = count + {{TRACK_BITS{1'b0}}, late};
    assign window_end = searching ? cycle[SEARCH_BITS-1:0] == '1 : cycle == '1;
    assign mostly_late = searching ? total > (1 << (SEARCH_BITS - 1)) : total > (1 << (TRACK_BITS - 1));
    assign mostly_early = searching ? 1'b0 : total < (1 << (TRACK_BITS - 1));

    // moves in one direction double the step up to FAST_STEP, so that the
    // trim follows the median while lms moves the gain; a reversal starts
    // again from one
    assign lowered = {1'b0, trim} - {1'b0, step};
    assign raised = {1'b0, trim} + {1'b0, step};

    // a larger trim delays the sampler clock and gives more late samples;
    // the search sets one bit of trim a window from the top, then tracking
    // moves it one step a window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim <= 8'd128;
            cycle <= '0;
            count <= '0;
            searching <= 1'b0;
            bit_index <= 3'd7;
            done <= 1'b0;
            step <= 8'd1;
            last_up <= 1'b0;
        end else if (search && !searching && !done) begin
            trim <= 8'd128;
            cycle <= '0;
            count <= '0;
            searching <= 1'b1;
            bit_index <= 3'd7;
        end else if (search && !searching) begin
            cycle <= '0;
            count <= '0;
        end else if (!search && !enable) begin
            cycle <= '0;
            count <= '0;
            searching <= 1'b0;
            done <= 1'b0;
        end else begin
            if (!search) begin
                searching <= 1'b0;
                done <= 1'b0;
            end
            cycle <= cycle + 1'b1;
            count <= total;
            if (window_end) begin
                count <= '0;
                cycle <= '0;
                if (searching && search) begin
                    if (mostly_late)
                        trim[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        searching <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end else if (!searching && (mostly_late || mostly_early)) begin
                    if (mostly_late)
                        trim <= lowered[8] ? 8'd0 : lowered[7:0];
                    else
                        trim <= raised[8] ? 8'd255 : raised[7:0];
                    last_up <= mostly_early;
                    if (mostly_early != last_up)
                        step <= 8'd1;
                    else if (step != 8'(FAST_STEP))
                        step <= step << 1;
                end
            end
        end

endmodule
