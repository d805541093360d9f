module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    // latch and and, kept in a module of its own so that synthesis can map
    // it to the kit's clock-gate cell
    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated = clk && enable_latched;

endmodule
