module dtc_code #(
    parameter int RESIDUE_BITS = 12
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [RESIDUE_BITS-1:0] residue,
    input  logic [11:0]             gain,
    output logic [7:0]              code
);

    localparam int SHIFT = RESIDUE_BITS + 4;

    logic [SHIFT+8:0] product;
    logic [8:0]       rounded;

    // residue times gain, rounded to the nearest code
    assign product = residue * gain + (1 << (SHIFT - 1));
    assign rounded = product[SHIFT+8:SHIFT];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= rounded[8] ? 8'd255 : rounded[7:0];

endmodule
