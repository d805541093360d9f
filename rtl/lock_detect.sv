module lock_detect #(
    parameter int LOCK_CYCLES = 128
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic window,
    output logic lock
);

    localparam int COUNT_WIDTH = $clog2(LOCK_CYCLES) + 1;

    logic                   in_window;
    logic [COUNT_WIDTH-1:0] count;

    synchroniser window_cross (.clk(clk), .rst_n(rst_n), .d(window), .q(in_window));

    // one sample outside drops lock at once
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            lock <= 1'b0;
        end else if (!enable || !in_window) begin
            count <= '0;
            lock <= 1'b0;
        end else if (count != COUNT_WIDTH'(LOCK_CYCLES)) begin
            count <= count + 1'b1;
            lock <= count == COUNT_WIDTH'(LOCK_CYCLES - 1);
        end

endmodule
