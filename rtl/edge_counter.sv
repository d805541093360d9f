module edge_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       open,
    output logic [8:0] count
);

    logic counting;
    logic counting_last;

    synchroniser open_cross (.clk(clk), .rst_n(rst_n), .d(open), .q(counting));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counting_last <= 1'b0;
            count <= '0;
        end else begin
            counting_last <= counting;
            if (counting && !counting_last)
                count <= 9'd1;
            else if (counting && count != '1)
                count <= count + 9'd1;
        end

endmodule
