`timescale 1fs/1fs

module model_ref_buffer
    import lindrel_model_pkg::*;
(
    input  logic ref_in,
    output logic ref_out
);

    initial ref_out = 1'b0;

    always @(posedge ref_in)
        ref_out <= #((ref_delay_s + ref_push_s_per_v * (vcore_at(now_s()) - vcore_v)) * FEMTO) 1'b1;

    always @(negedge ref_in)
        ref_out <= #(ref_delay_s * FEMTO) 1'b0;

endmodule
