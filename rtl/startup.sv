module startup (
    input  logic clk,
    input  logic rst_n,
    output logic ring_en,
    output logic vctrl_dis,
    output logic pump_en
);

    logic [2:0] step;

    // vctrl stays discharged until the ring has been enabled, because the
    // active-resistor gates must never see vctrl above 1.65 V with vring down
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step <= '0;
            ring_en <= 1'b0;
            vctrl_dis <= 1'b1;
            pump_en <= 1'b0;
        end else begin
            if (step != '1)
                step <= step + 3'd1;
            ring_en <= 1'b1;
            vctrl_dis <= !ring_en || step < 3'd3;
            pump_en <= !vctrl_dis && step == '1;
        end

endmodule
