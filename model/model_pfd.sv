`timescale 1fs/1fs

module model_pfd
    import lindrel_model_pkg::*;
(
    input  logic       ref_in,
    input  logic       div_in,
    input  logic       en,
    input  logic [7:0] trim,
    output logic       up,
    output logic       dn,
    output logic       early,
    output logic       window
);

    real ref_time = -1.0;
    real div_time = -1.0;
    real pair_error_s = 0.0;
    bit  resetting = 1'b0;
    int  pairs = 0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        early = 1'b0;
        window = 1'b0;
    end

    // both flip-flops set: the reset clears them after the reset delay, and edges that arrive
    // meanwhile are lost, as in the circuit
    task automatic finish();
        real error;
        resetting = 1'b1;
        error = div_time - ref_time;
        pair_error_s = error;
        pairs++;
        fork
            begin
                #(reset_width_s * FEMTO);
                up = 1'b0;
                dn = 1'b0;
                resetting = 1'b0;
            end
            begin
                #(decision_delay_s * FEMTO);
                window = (error < 0.0 ? -error : error) < window_limit_s;
            end
        join_none
    endtask

    always @(posedge ref_in) begin
        ref_time = now_s();
        if (en && !resetting) begin
            up = 1'b1;
            if (dn)
                finish();
        end
    end

    always @(posedge div_in) begin
        div_time = now_s();
        if (en && !resetting) begin
            dn = 1'b1;
            if (up)
                finish();
        end
    end

    always @(negedge en) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // early: the dtc edge came before the reference, shifted by the sampler's own offset and by
    // the trim delay in its clock branch, so a larger trim gives fewer early samples
    always @(posedge div_in) begin
        real clock_edge;
        real error;
        real threshold;
        clock_edge = now_s();
        #(decision_delay_s * FEMTO);
        error = clock_edge - ref_time;
        if (error > 0.5 / f_ref_hz)
            error -= 1.0 / f_ref_hz;
        threshold = sampler_offset_s - real'(int'(trim) - trim_zero_code) * trim_step_s;
        early = error < threshold;
    end

endmodule
