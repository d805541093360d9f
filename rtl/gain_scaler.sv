module gain_scaler #(
    parameter logic [15:0] REFERENCE_RESET = 16'd55571,
    parameter int          LOAD_CYCLES = 16,
    parameter logic [11:0] GAIN_MIN = 12'd1024,
    parameter logic [11:0] GAIN_MAX = 12'd4095
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] ratio,
    input  logic [11:0] gain,
    output logic        load,
    output logic [11:0] load_gain
);

    typedef enum logic [1:0] {IDLE, DIVIDE, LOAD} phase_t;

    // the ratio the present gain was found at, n_int and frac[23:13]
    logic [15:0] reference;
    phase_t      phase;
    logic [3:0]  step;
    logic [28:0] remainder;
    logic [12:0] quotient;
    logic [28:0] divisor;

    // the gain is in DTC codes a VCO period, so it scales with the old ratio
    // over the new one; the division runs one quotient bit a cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference <= REFERENCE_RESET;
            phase <= IDLE;
            step <= '0;
            remainder <= '0;
            quotient <= '0;
            divisor <= '0;
            load <= 1'b0;
            load_gain <= '0;
        end else if (start) begin
            remainder <= gain * reference + {14'd0, ratio[15:1]};
            quotient <= '0;
            divisor <= {1'b0, ratio, 12'd0};
            step <= 4'd12;
            load <= 1'b0;
            phase <= DIVIDE;
        end else
            case (phase)
                DIVIDE: begin
                    if (remainder >= divisor) begin
                        remainder <= remainder - divisor;
                        quotient[step] <= 1'b1;
                    end
                    divisor <= divisor >> 1;
                    if (step == 4'd0)
                        phase <= LOAD;
                    else
                        step <= step - 4'd1;
                end

                LOAD: begin
                    if (!load) begin
                        load_gain <= quotient < 13'(GAIN_MIN) ? GAIN_MIN
                                     : quotient > 13'(GAIN_MAX) ? GAIN_MAX : quotient[11:0];
                        reference <= ratio;
                        step <= '0;
                    end else
                        step <= step + 4'd1;
                    load <= !load || step != 4'(LOAD_CYCLES - 1);
                    if (load && step == 4'(LOAD_CYCLES - 1))
                        phase <= IDLE;
                end

                default: ;
            endcase

endmodule
