`timescale 1fs/1fs

module model_bench;

    import lindrel_model_pkg::*;

    logic        rst_n = 1'b1;
    logic        standby = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [31:0] reg_rdata;
    logic        lock;
    logic        clk_ref;

    lindrel_model model (.*);

    localparam int LOCK_TIMEOUT_CYCLES = 8192;
    localparam int GAIN_BLOCK_CYCLES = 256;
    localparam int GAIN_BLOCKS_MAX = 48;
    localparam int SETTLED_PAIRS = 64;

    int    out;
    string mode;

    // register bus, clk_ref domain
    task automatic write_register(input logic [3:0] address, input logic [31:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [31:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        @(negedge clk_ref);
        @(negedge clk_ref);
        data = reg_rdata;
    endtask

    function automatic logic [31:0] channel_word(int n_int, int frac);
        return {3'b000, 5'(n_int), 24'(frac)};
    endfunction

    // oscillator phase against the ideal channel, sampled on the ideal reference
    longint phase_origin_whole;
    real    phase_origin_part;
    longint phase_edge;

    task automatic phase_start();
        @(posedge model.ref_source);
        #1;
        phase_origin_whole = model.sample_whole;
        phase_origin_part = model.sample_part;
        phase_edge = 0;
    endtask

    task automatic phase_next(input int n_int, input int frac, output real error_s);
        longint scaled;
        longint ideal_whole;
        real ideal_part;
        real cycles;
        @(posedge model.ref_source);
        #1;
        phase_edge++;
        scaled = phase_edge * longint'(frac);
        ideal_whole = phase_edge * longint'(n_int) + (scaled >>> 24);
        ideal_part = real'(scaled & 64'hFFFFFF) / 16777216.0;
        cycles = real'(model.sample_whole - phase_origin_whole - ideal_whole)
                 + (model.sample_part - phase_origin_part - ideal_part);
        error_s = cycles / (f_ref_hz * (real'(n_int) + real'(frac) / 16777216.0));
    endtask

    // tracking with lock, then gain blocks until two block means agree within one LSB of gain
    localparam logic [3:0] TRACK = 4'd7;

    task automatic settle(output int lock_cycles, output int gain_cycles);
        real mean;
        real previous;
        reg_addr = 4'd2;
        lock_cycles = 0;
        repeat (8) @(posedge clk_ref);
        while (!(lock && reg_rdata[7:4] == TRACK) && lock_cycles < LOCK_TIMEOUT_CYCLES) begin
            @(posedge clk_ref);
            #1;
            lock_cycles++;
        end
        reg_addr = 4'd3;
        previous = -1.0e9;
        gain_cycles = 0;
        for (int block = 0; block < GAIN_BLOCKS_MAX; block++) begin
            mean = 0.0;
            for (int k = 0; k < GAIN_BLOCK_CYCLES; k++) begin
                @(posedge clk_ref);
                #1;
                mean += real'(reg_rdata[11:0]);
            end
            mean /= GAIN_BLOCK_CYCLES;
            gain_cycles += GAIN_BLOCK_CYCLES;
            if (block >= 1 && (mean - previous < 1.0 && previous - mean < 1.0))
                break;
            previous = mean;
        end
    endtask

    task automatic report_state(input string label);
        logic [31:0] status;
        logic [31:0] calibration;
        read_register(4'd2, status);
        read_register(4'd3, calibration);
        $fwrite(out, "%s lock %0d band_fail %0d lms_fail %0d state %0d band %0d scale %0d gain %0d trim %0d vctrl %.6f\n",
                label, status[0], status[1], status[2], status[7:4], status[11:8], status[13:12],
                calibration[11:0], calibration[23:16], segment_vctrl(model.segment, now_s()));
    endtask

    task automatic record_phase(input int n_int, input int frac, input int cycles);
        real error;
        real vctrl_sum;
        phase_start();
        vctrl_sum = 0.0;
        $fwrite(out, "phase");
        for (int k = 0; k < cycles; k++) begin
            phase_next(n_int, frac, error);
            vctrl_sum += segment_vctrl(model.segment, now_s());
            $fwrite(out, " %.6e", error);
        end
        $fwrite(out, "\nvctrl_mean %.6f\n", vctrl_sum / cycles);
    endtask

    // the register block leaves its own reset two clk_ref edges after rst_n
    task automatic release_reset(input int control);
        repeat (4) @(posedge model.ref_source);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        write_register(4'd1, 32'(control));
    endtask

    int n_int;
    int frac;
    int cycles;
    int control;
    int lock_cycles;
    int gain_cycles;
    real start;

    initial begin
        string path;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_bench: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0)
            $fatal(1, "model_bench: cannot write %s", path);
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_bench: no +mode=");
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 1280;
        if (!$value$plusargs("control=%d", control))
            control = 3;

        // the asynchronous reset is asserted here, in the process itself, so that every module
        // sees its falling edge
        #1;
        rst_n = 1'b0;

        if (mode == "sweep") begin
            int channels;
            int items;
            string list;
            if (!$value$plusargs("channels=%s", list))
                $fatal(1, "model_bench: sweep needs +channels=FILE");
            channels = $fopen(list, "r");
            if (channels == 0)
                $fatal(1, "model_bench: cannot read %s", list);
            release_reset(control);
            forever begin
                items = $fscanf(channels, "%d %d", n_int, frac);
                if (items != 2)
                    break;
                start = now_s();
                write_register(4'd0, channel_word(n_int, frac));
                settle(lock_cycles, gain_cycles);
                $fwrite(out, "channel %0d %0d lock_cycles %0d gain_cycles %0d\n", n_int, frac,
                        lock_cycles, gain_cycles);
                report_state("state");
                record_phase(n_int, frac, cycles);
                $fwrite(out, "sim_us %.3f\n", (now_s() - start) * 1.0e6);
                $fflush(out);
            end
            $fclose(channels);

        end else if (mode == "ripple") begin
            real amplitude;
            string rail;
            if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("frac=%d", frac)
                || !$value$plusargs("rail=%s", rail) || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_bench: ripple needs +n_int, +frac, +rail and +amplitude");
            release_reset(control);
            write_register(4'd0, channel_word(n_int, frac));
            settle(lock_cycles, gain_cycles);
            report_state("state");

            // gain and trim are held, because a sign-sign loop disturbed by the ripple takes
            // another dither path, and that difference would read as added jitter
            write_register(4'd1, 32'(control & ~3));
            repeat (64) @(posedge clk_ref);
            void'($value$plusargs("ripple_hz=%f", ripple_hz));
            @(posedge model.ref_source);
            ripple_start_s = now_s();
            if (rail == "avdd")
                ripple_avdd_v = amplitude;
            else if (rail == "vcore")
                ripple_vcore_v = amplitude;
            else if (rail != "none")
                $fatal(1, "model_bench: unknown rail %s", rail);
            $fwrite(out, "ripple %s %.6e start_us %.6f\n", rail, amplitude, ripple_start_s * 1.0e6);
            record_phase(n_int, frac, cycles);

        end else if (mode == "relock") begin
            real standby_s;
            real vctrl_before;
            if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("frac=%d", frac)
                || !$value$plusargs("standby_s=%f", standby_s))
                $fatal(1, "model_bench: relock needs +n_int, +frac and +standby_s");
            release_reset(control);
            write_register(4'd0, channel_word(n_int, frac));
            settle(lock_cycles, gain_cycles);
            report_state("before");
            @(posedge model.ref_source);
            vctrl_before = segment_vctrl(model.segment, now_s());
            standby = 1'b1;
            #(standby_s * FEMTO);
            @(posedge model.ref_source);
            $fwrite(out, "droop_v %.6e\n", segment_vctrl(model.segment, now_s()) - vctrl_before);
            standby = 1'b0;
            record_phase(n_int, frac, cycles);
            report_state("after");

        end else if (mode == "coldstart") begin
            real first;
            if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("frac=%d", frac))
                $fatal(1, "model_bench: coldstart needs +n_int and +frac");
            repeat (4) @(posedge model.ref_source);
            start = now_s();
            rst_n = 1'b1;
            repeat (4) @(posedge clk_ref);
            write_register(4'd1, 32'(control));
            write_register(4'd0, channel_word(n_int, frac));
            reg_addr = 4'd2;
            $fwrite(out, "coldstart");
            for (int k = 0; k < cycles; k++) begin
                @(posedge clk_ref);
                #1;
                if (k == 0)
                    first = now_s();
                $fwrite(out, " %0d:%0d", lock, reg_rdata[7:4]);
            end
            $fwrite(out, "\nstart_us %.6f\nrecord_us %.6f\n", start * 1.0e6, first * 1.0e6);
            report_state("state");

        end else if (mode == "step") begin
            real step_s;
            if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("frac=%d", frac)
                || !$value$plusargs("step_s=%f", step_s))
                $fatal(1, "model_bench: step needs +n_int, +frac and +step_s");
            release_reset(control);
            write_register(4'd0, channel_word(n_int, frac));
            settle(lock_cycles, gain_cycles);
            report_state("state");

            $fwrite(out, "settled");
            for (int k = 0; k < SETTLED_PAIRS; k++) begin
                @(model.pfd.pairs);
                $fwrite(out, " %.6e", model.pfd.pair_error_s);
            end
            $fwrite(out, "\n");

            // moved right after a comparison, the reference makes the next dtc edge late by
            // the step
            model.reference_shift_s -= step_s;
            $fwrite(out, "step");
            for (int k = 0; k < cycles; k++) begin
                @(model.pfd.pairs);
                $fwrite(out, " %.6e", model.pfd.pair_error_s);
            end
            $fwrite(out, "\n");

        end else
            $fatal(1, "model_bench: unknown mode %s", mode);

        $fwrite(out, "done\n");
        $fclose(out);
        $finish;
    end

endmodule
