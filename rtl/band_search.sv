module band_search #(
    parameter int          WINDOW_CYCLES = 128,
    parameter int          GUARD_CYCLES = 8,
    parameter int          READ_CYCLES = 8,
    parameter logic [8:0]  TARGET = 9'd128,
    parameter int          GAIN_NOMINAL_X4 = 110,
    parameter int          GAIN_SLOPE_X16 = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       override_enable,
    input  logic [3:0] override_band,
    input  logic [8:0] count,
    output logic       open,
    output logic [3:0] band,
    output logic [1:0] scale,
    output logic       done,
    output logic       fail
);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, READ, DECIDE, FINISHED} phase_t;

    phase_t     phase;
    logic [7:0] timer;
    logic [2:0] window;
    logic [3:0] kept;
    logic       any_kept;
    logic       other_valid;
    logic [8:0] first_count;
    logic [8:0] second_count;
    logic [8:0] kept_count;
    logic [9:0] kept_sum;
    logic [9:0] other_sum;

    // bisection step
    logic       keep;
    logic [3:0] next_kept;
    logic       next_any_kept;

    assign keep = count <= TARGET;
    assign next_kept = keep ? band : kept;
    assign next_any_kept = any_kept || keep;

    // nearer centre, reach and pump scale, from two windows on each side so
    // that the comparison resolves half a count
    logic signed [11:0] below;
    logic signed [11:0] above;
    logic signed [11:0] step4;
    logic signed [11:0] reach_x4;
    logic               take_other;
    logic [3:0]         chosen;
    logic signed [11:0] offset_x2;
    logic               out_of_reach;
    logic signed [19:0] gain_x8;
    logic signed [27:0] gain_x512;
    logic [1:0]         chosen_scale;

    always_comb begin
        below = 12'(2 * TARGET) - 12'(kept_sum);
        above = 12'(other_sum) - 12'(2 * TARGET);
        step4 = 12'(first_count) - 12'(second_count);
        if (step4 < 0)
            step4 = -step4;

        take_other = any_kept && other_valid && above < below;
        chosen = take_other ? kept + 4'd1 : kept;
        offset_x2 = take_other ? -above : below;

        // target more than half a band step beyond the end bands
        reach_x4 = offset_x2 <<< 2;
        if (reach_x4 < 0)
            reach_x4 = -reach_x4;
        out_of_reach = !(any_kept && other_valid) && reach_x4 > step4;

        // fine-tune gain over N at the predicted lock point, taken as the band
        // step in counts bent by the slope of the gain across the band; each
        // threshold lies at the geometric mean of two neighbouring scales
        gain_x8 = 20'(step4) * 20'sd8 + 20'(offset_x2) * 20'(GAIN_SLOPE_X16);
        gain_x512 = 28'(gain_x8) * 64;
        if (gain_x512 > 28'(2 * 79 * GAIN_NOMINAL_X4))
            chosen_scale = 2'd0;
        else if (gain_x512 > 28'(2 * 61 * GAIN_NOMINAL_X4))
            chosen_scale = 2'd1;
        else if (gain_x512 > 28'(2 * 50 * GAIN_NOMINAL_X4))
            chosen_scale = 2'd2;
        else
            chosen_scale = 2'd3;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            window <= '0;
            open <= 1'b0;
            band <= 4'd8;
            scale <= 2'd1;
            done <= 1'b0;
            fail <= 1'b0;
            kept <= '0;
            any_kept <= 1'b0;
            other_valid <= 1'b0;
            first_count <= '0;
            second_count <= '0;
            kept_count <= '0;
            kept_sum <= '0;
            other_sum <= '0;
        end else if (!run) begin
            phase <= IDLE;
            open <= 1'b0;
            done <= 1'b0;
        end else
            case (phase)
                IDLE: begin
                    fail <= 1'b0;
                    timer <= '0;
                    window <= '0;
                    kept <= '0;
                    any_kept <= 1'b0;
                    other_valid <= 1'b0;
                    if (override_enable) begin
                        band <= override_band;
                        done <= 1'b1;
                        phase <= FINISHED;
                    end else begin
                        band <= 4'd8;
                        phase <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 8'd1;
                    if (timer == 8'(GUARD_CYCLES - 1)) begin
                        timer <= '0;
                        open <= 1'b1;
                        phase <= COUNT;
                    end
                end

                COUNT: begin
                    timer <= timer + 8'd1;
                    if (timer == 8'(WINDOW_CYCLES - 1)) begin
                        timer <= '0;
                        open <= 1'b0;
                        phase <= READ;
                    end
                end

                // the count has settled in clk_dtc and is read as a static bus;
                // windows 0 to 3 bisect, 4 and 5 count the band above the kept
                // one, 6 counts the kept band a second time
                READ: begin
                    timer <= timer + 8'd1;
                    if (timer == 8'(READ_CYCLES - 1)) begin
                        timer <= '0;
                        window <= window + 3'd1;
                        phase <= SETTLE;
                        case (window)
                            3'd0, 3'd1, 3'd2: begin
                                if (window == 3'd0)
                                    first_count <= count;
                                if (window == 3'd1)
                                    second_count <= count;
                                kept <= next_kept;
                                any_kept <= next_any_kept;
                                if (keep)
                                    kept_count <= count;
                                band <= next_kept | (4'd4 >> window);
                            end
                            3'd3: begin
                                kept <= next_kept;
                                any_kept <= next_any_kept;
                                if (keep)
                                    kept_count <= count;
                                if (!next_any_kept) begin
                                    band <= 4'd0;
                                    window <= 3'd5;
                                end else if (next_kept != 4'd15) begin
                                    band <= next_kept + 4'd1;
                                    other_valid <= 1'b1;
                                end else begin
                                    kept_sum <= {1'b0, count};
                                    window <= 3'd6;
                                end
                            end
                            3'd4:
                                other_sum <= {1'b0, count};
                            3'd5:
                                if (other_valid) begin
                                    other_sum <= other_sum + {1'b0, count};
                                    kept_sum <= {1'b0, kept_count};
                                    band <= kept;
                                end else
                                    kept_sum <= {1'b0, count};
                            default: begin
                                kept_sum <= kept_sum + {1'b0, count};
                                phase <= DECIDE;
                            end
                        endcase
                    end
                end

                DECIDE: begin
                    band <= chosen;
                    scale <= chosen_scale;
                    fail <= out_of_reach;
                    done <= 1'b1;
                    phase <= FINISHED;
                end

                default: ;
            endcase

endmodule
