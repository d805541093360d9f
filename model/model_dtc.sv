`timescale 1fs/1fs

module model_dtc
    import lindrel_model_pkg::*;
(
    input  logic       div_in,
    input  logic [7:0] code,
    output logic       dtc_out
);

    initial dtc_out = 1'b0;

    // the code is read as the divider edge enters the slope
    always @(posedge div_in)
        dtc_out <= #((dtc_delay_s[code] + dtc_push_s_per_v * (vcore_at(now_s()) - vcore_v)) * FEMTO) 1'b1;

    always @(negedge div_in)
        dtc_out <= #(dtc_delay_s[0] * FEMTO) 1'b0;

endmodule
