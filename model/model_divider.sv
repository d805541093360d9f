`timescale 1fs/1fs

module model_divider
    import lindrel_model_pkg::*;
(
    input  logic       en,
    input  logic [3:0] p,
    input  logic       count_reached,
    input  real        frequency_hz,
    output int         count_cycles,
    output logic       count_restart,
    output logic       count_active,
    output logic       count_request,
    output logic       div_out
);

    // the 2/3 chain reads the modulus twelve oscillator periods into each cycle
    localparam int READ_CYCLE = 12;

    int generation = 0;

    initial begin
        count_cycles = 0;
        count_restart = 1'b0;
        count_active = 1'b0;
        count_request = 1'b0;
        div_out = 1'b0;
    end

    function automatic real read_delay();
        return real'(READ_CYCLE) / (frequency_hz > 1.0e8 ? frequency_hz : 1.0e8);
    endfunction

    // the modulus request is written inside the forked process, not in a task it calls, so that
    // the oscillator wakes at once under Verilator
    task automatic launch(int armed, real latency, real wait_read);
        fork
            begin
                #(latency * FEMTO);
                if (armed == generation)
                    div_out = 1'b1;
                #(wait_read * FEMTO);
                if (armed == generation)
                    div_out = 1'b0;
            end
            begin
                #(wait_read * FEMTO);
                if (armed == generation) begin
                    count_cycles = 16 + int'(p);
                    count_restart = 1'b0;
                    count_active = 1'b1;
                    count_request = !count_request;
                end
            end
        join_none
    endtask

    always @(posedge en) begin
        generation++;
        count_cycles = 16 + int'(p);
        count_restart = 1'b1;
        count_active = 1'b1;
        count_request = !count_request;
    end

    always @(negedge en) begin
        generation++;
        div_out = 1'b0;
        count_restart = 1'b1;
        count_active = 1'b0;
        count_request = !count_request;
    end

    always @(count_reached)
        if (en)
            launch(generation, divider_latency_s
                   + divider_push_s_per_v * (vcore_at(now_s()) - vcore_v), read_delay());

endmodule
