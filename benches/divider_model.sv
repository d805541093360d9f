`timescale 1ps/1ps

// behavioural 2/3 chain for the settling run: din = {half, ~p3, ~p2, ~p1, ~p0}, where half runs
// at half the oscillator frequency so that each of its edges is one oscillator period, and p
// arrives as the complements that the logic's kit drivers restore
module divider_model (
    input  logic [4:0] din,
    output logic [0:0] dout
);

    logic [4:0] count = 5'd0;
    logic [4:0] ratio = 5'd27;
    logic       out = 1'b0;

    // the chain reads the modulus late in each cycle, after the logic has updated p
    always @(din[4]) begin
        if (count == 5'd12)
            ratio <= 5'd16 + {1'b0, ~din[3:0]};
        if (count + 5'd1 >= ratio) begin
            count <= 5'd0;
            out <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count + 5'd1 == 5'd12)
                out <= 1'b0;
        end
    end

    assign dout = out;

endmodule
