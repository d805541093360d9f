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
    logic        carry_late;

    assign sum = {1'b0, residue} + {1'b0, frac};

    // residue and carry run two edges ahead of the edge that has just left
    // the dtc, and the carry reaches p one edge later; p is formed after the
    // register so that it leaves reset at the preset ratio
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            carry <= 1'b0;
            carry_late <= 1'b0;
        end else begin
            residue <= sum[23:0];
            carry <= sum[24];
            carry_late <= carry;
        end

    assign p = n_int[3:0] + {3'd0, carry_late};

endmodule
