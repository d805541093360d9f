module accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [23:0] frac,
    output logic [23:0] residue,
    output logic [3:0]  p
);

    logic [24:0] sum;
    logic        carry;

    assign sum = {1'b0, residue} + {1'b0, frac};

    // residue and carry run two edges ahead of the edge that has just left
    // the dtc, and the carry reaches p one edge later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            carry <= 1'b0;
            p <= 4'd8;
        end else begin
            residue <= sum[23:0];
            carry <= sum[24];
            p <= n_int[3:0] + {3'd0, carry};
        end

endmodule
