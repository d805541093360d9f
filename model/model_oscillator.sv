`timescale 1fs/1fs

module model_oscillator
    import lindrel_model_pkg::*;
(
    input  logic       en,
    input  logic [3:0] band,
    input  segment_t   segment,
    input  logic       segment_changed,
    input  int         count_cycles,
    input  logic       count_restart,
    input  logic       count_active,
    input  logic       count_request,
    input  logic       sample,
    output logic       count_reached,
    output longint     sample_whole,
    output real        sample_part,
    output real        frequency_hz
);

    // phase in cycles, whole and part, so that long runs keep femtosecond resolution
    longint   whole = 0;
    real      part = 0.0;
    real      last_t = 0.0;
    segment_t used_segment;
    int       used_band = 0;
    bit       used_en = 1'b0;

    longint   base_whole = 0;
    real      base_part = 0.0;
    longint   target_whole = 0;
    real      target_part = 0.0;
    bit       target_valid = 1'b0;
    int       generation = 0;

    initial begin
        count_reached = 1'b0;
        sample_whole = 0;
        sample_part = 0.0;
        frequency_hz = 0.0;
        used_segment = segment;
    end

    function automatic real frequency_at(real t);
        if (!used_en)
            return 0.0;
        return tuning_frequency(used_band, segment_vctrl(used_segment, t))
               + push_avdd_hz_per_v * (avdd_at(t) - avdd_v)
               + push_vcore_hz_per_v * (vcore_at(t) - vcore_v);
    endfunction

    // phase gained from t0 to t1 with the tuning curve linearised at vctrl(t0)
    function automatic real increment(real t0, real t1);
        real v0;
        real slope;
        real span;
        v0 = segment_vctrl(used_segment, t0);
        slope = tuning_slope(used_band, v0);
        span = t1 - t0;
        return tuning_frequency(used_band, v0) * span
               + slope * (segment_area(used_segment, t1) - segment_area(used_segment, t0) - v0 * span)
               + (push_avdd_hz_per_v * ripple_avdd_v + push_vcore_hz_per_v * ripple_vcore_v)
                 * ripple_area(t0, t1);
    endfunction

    function automatic void add_phase(real cycles);
        longint carry;
        part += cycles;
        carry = longint'($floor(part));
        whole += carry;
        part -= real'(carry);
    endfunction

    // a piece ends where vctrl leaves the tuning segment it started in
    task automatic advance_to(real t);
        real t1;
        real v0;
        real v1;
        if (!used_en) begin
            last_t = t;
            return;
        end
        while (last_t < t) begin
            t1 = t;
            v0 = segment_vctrl(used_segment, last_t);
            v1 = segment_vctrl(used_segment, t1);
            while (tuning_segment(used_band, v0) != tuning_segment(used_band, v1)
                   && (v1 > v0 ? v1 - v0 : v0 - v1) > 1.0e-3 && t1 - last_t > 1.0e-13) begin
                t1 = last_t + 0.5 * (t1 - last_t);
                v1 = segment_vctrl(used_segment, t1);
            end
            add_phase(increment(last_t, t1));
            last_t = t1;
        end
    endtask

    function automatic real remaining();
        return real'(target_whole - whole) + (target_part - part);
    endfunction

    task automatic fire(int armed, output bit reached);
        real left;
        reached = 1'b0;
        if (armed != generation)
            return;
        advance_to(now_s());
        left = remaining();
        if (left > 1.0e-4) begin
            predict();
            return;
        end
        whole = target_whole;
        part = target_part;
        base_whole = target_whole;
        base_part = target_part;
        target_valid = 1'b0;
        reached = 1'b1;
    endtask

    task automatic arm(real at);
        int armed;
        real delay;
        generation++;
        armed = generation;
        delay = (at - now_s()) * FEMTO;
        if (delay < 1.0)
            delay = 1.0;
        // a port written inside a task that a forked process calls wakes other modules late
        // under Verilator, so the toggle is written here in the process itself
        fork
            begin
                bit reached;
                #(delay);
                fire(armed, reached);
                if (reached)
                    count_reached = !count_reached;
            end
        join_none
    endtask

    // Newton on the linearised phase, from the present state
    task automatic predict();
        real t;
        real goal;
        real span;
        real error;
        real f;
        generation++;
        if (!target_valid || !used_en)
            return;
        t = now_s();
        goal = remaining();
        f = frequency_at(t);
        if (f <= 0.0)
            return;
        span = goal > 0.0 ? goal / f : 0.0;
        for (int i = 0; i < 12; i++) begin
            error = increment(t, t + span) - goal;
            if ((error < 0.0 ? -error : error) < 1.0e-9)
                break;
            f = frequency_at(t + span);
            if (f <= 0.0)
                return;
            span -= error / f;
            if (span < 0.0)
                span = 0.0;
        end
        arm(t + span);
    endtask

    always @(en or band or segment_changed) begin
        advance_to(now_s());
        used_en = en && band_runs(int'(band));
        used_band = int'(band);
        used_segment = segment;
        predict();
        frequency_hz = frequency_at(now_s());
    end

    always @(count_request) begin
        advance_to(now_s());
        if (count_restart) begin
            base_whole = whole;
            base_part = part;
        end
        target_whole = base_whole + longint'(count_cycles);
        target_part = base_part;
        target_valid = count_active;
        predict();
    end

    always @(posedge sample) begin
        advance_to(now_s());
        sample_whole = whole;
        sample_part = part;
        frequency_hz = frequency_at(now_s());
    end

endmodule
