module offset_loop #(
    parameter int WINDOW_BITS = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       early,
    input  logic [7:0] trim_preset,
    output logic [7:0] trim
);

    localparam logic [WINDOW_BITS:0] HALF = 1 << (WINDOW_BITS - 1);

    logic [WINDOW_BITS-1:0] cycle;
    logic [WINDOW_BITS:0]   count;
    logic [WINDOW_BITS:0]   total;

    assign total = count + {{WINDOW_BITS{1'b0}}, early};

    // a larger trim delays the sampler clock and gives more early samples
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim <= 8'd128;
            cycle <= '0;
            count <= '0;
        end else if (!enable) begin
            trim <= trim_preset;
            cycle <= '0;
            count <= '0;
        end else begin
            cycle <= cycle + 1'b1;
            if (cycle == '1) begin
                count <= '0;
                if (total > HALF && trim != 8'd0)
                    trim <= trim - 8'd1;
                else if (total < HALF && trim != 8'd255)
                    trim <= trim + 8'd1;
            end else begin
                count <= total;
            end
        end

endmodule
