`timescale 1fs/1fs

module model_pump
    import lindrel_model_pkg::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic       en,
    input  logic [1:0] scale,
    input  logic       pre,
    input  logic       dis,
    input  segment_t   segment,
    output real        current_a,
    output real        conductance_s,
    output real        source_v,
    output logic       changed
);

    initial begin
        current_a = 0.0;
        conductance_s = 0.0;
        source_v = 0.0;
        changed = 1'b0;
    end

    // currents are taken at vctrl as each pulse starts, which moves by millivolts within it
    always @(up or dn or en or scale or pre or dis) if (loaded) begin
        real v;
        v = segment_vctrl(segment, now_s());
        if (!en)
            current_a = leak_standby_a;
        else
            current_a = (up ? pump_current(scale, v, 1'b1) : 0.0)
                        - (dn ? pump_current(scale, v, 1'b0) : 0.0);
        if (dis) begin
            conductance_s = 1.0 / discharge_ohm;
            source_v = 0.0;
        end else if (pre) begin
            conductance_s = 1.0 / precharge_ohm;
            source_v = precharge_v;
        end else begin
            conductance_s = 0.0;
            source_v = 0.0;
        end
        changed = !changed;
    end

endmodule
