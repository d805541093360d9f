`timescale 1fs/1fs

module model_filter
    import lindrel_model_pkg::*;
(
    input  real      current_a,
    input  real      conductance_s,
    input  real      source_v,
    input  logic     changed,
    output segment_t segment,
    output logic     segment_changed
);

    // exact solution of R in series with C1, both across C2, fed by the pump current and by a
    // switch of conductance g to source_v
    function automatic segment_t trajectory(real t, real v2, real v1, real i, real g, real vs);
        segment_t s;
        real r;
        real c1;
        real c2;
        s.t0 = t;
        r = filter_r_ohm;
        c1 = filter_c1_f;
        c2 = filter_c2_f;
        if (g == 0.0) begin
            real c;
            real tau;
            real d0;
            real d_end;
            real charge;
            c = c1 + c2;
            tau = r * c1 * c2 / c;
            charge = c1 * v1 + c2 * v2;
            d0 = v2 - v1;
            d_end = i * tau / c2;
            s.a = (charge + c1 * d_end) / c;
            s.b = i / c;
            s.c1 = c1 * (d0 - d_end) / c;
            s.l1 = -1.0 / tau;
            s.c2 = 0.0;
            s.l2 = 0.0;
            s.zero_a = (charge - c2 * d_end) / c;
            s.zero_b = i / c;
            s.zero_c1 = -c2 * (d0 - d_end) / c;
            s.zero_c2 = 0.0;
        end else begin
            real a11;
            real a12;
            real a21;
            real a22;
            real half;
            real root;
            real steady;
            real d2;
            real d1;
            a11 = -(g + 1.0 / r) / c2;
            a12 = 1.0 / (r * c2);
            a21 = 1.0 / (r * c1);
            a22 = -1.0 / (r * c1);
            half = 0.5 * (a11 + a22);
            root = $sqrt(half * half - (a11 * a22 - a12 * a21));
            s.l1 = half + root;
            s.l2 = half - root;
            steady = vs + i / g;
            d2 = v2 - steady;
            d1 = v1 - steady;
            s.a = steady;
            s.b = 0.0;
            s.zero_a = steady;
            s.zero_b = 0.0;
            s.c1 = ((a11 - s.l2) * d2 + a12 * d1) / (s.l1 - s.l2);
            s.zero_c1 = (a21 * d2 + (a22 - s.l2) * d1) / (s.l1 - s.l2);
            s.c2 = -((a11 - s.l1) * d2 + a12 * d1) / (s.l1 - s.l2);
            s.zero_c2 = -(a21 * d2 + (a22 - s.l1) * d1) / (s.l1 - s.l2);
        end
        return s;
    endfunction

    initial begin
        segment = '{t0: 0.0, a: 0.0, b: 0.0, c1: 0.0, l1: 0.0, c2: 0.0, l2: 0.0,
                    zero_a: 0.0, zero_b: 0.0, zero_c1: 0.0, zero_c2: 0.0};
        segment_changed = 1'b0;
    end

    always @(changed) if (loaded) begin
        real t;
        t = now_s();
        segment = trajectory(t, segment_vctrl(segment, t), segment_zero(segment, t), current_a,
                        conductance_s, source_v);
        segment_changed = !segment_changed;
    end

endmodule
