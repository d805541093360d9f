`timescale 1fs/1fs

module logic_bench;

    import lindrel_model_pkg::*;

    logic        rst_n = 1'b0;
    logic        standby = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [31:0] reg_rdata;
    logic        lock;
    logic        clk_ref;

    lindrel_model model (.*);

    localparam logic [3:0] PRECHARGE = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] CLOSE = 4'd4;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] SLEEP = 4'd10;
    localparam int START_CYCLES = 6000;
    localparam real FULL_SCALE = 16777216.0;

    int    failures = 0;
    int    checks = 0;
    string case_name;

    task automatic check(input bit ok, input string name, input string figures);
        checks++;
        if (!ok)
            failures++;
        $display("check %s: %s: %s (%s)", case_name, name, ok ? "pass" : "FAIL", figures);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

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
        data = reg_rdata;
    endtask

    function automatic logic [31:0] channel_word(input real f_vco_hz);
        longint steps;
        steps = longint'($floor(f_vco_hz / f_ref_hz * FULL_SCALE + 0.5));
        return {3'b000, 5'(steps >> 24), 24'(steps)};
    endfunction

    function automatic real channel_hz(input logic [31:0] word);
        return f_ref_hz * (real'(word[28:24]) + real'(word[23:0]) / FULL_SCALE);
    endfunction

    function automatic real band_distance(input logic [3:0] code, input real f_hz);
        return magnitude(tuning_frequency(int'(code), precharge_v) - f_hz);
    endfunction

    // band whose centre, at the precharge voltage, lies nearest the target
    function automatic int nearest_band(input real f_hz);
        int  best;
        real error;
        best = 0;
        for (int b = 1; b < BANDS; b++)
            if (magnitude(tuning_frequency(b, precharge_v) - f_hz) < magnitude(tuning_frequency(best, precharge_v) - f_hz))
                best = b;
        return best;
    endfunction

    // mean oscillator frequency over whole reference cycles, from its phase
    task automatic measure_frequency(input int cycles, output real f_hz);
        longint whole;
        real    part;
        @(posedge model.ref_source);
        #1;
        whole = model.sample_whole;
        part = model.sample_part;
        repeat (cycles) @(posedge model.ref_source);
        #1;
        f_hz = (real'(model.sample_whole - whole) + model.sample_part - part) * f_ref_hz / cycles;
    endtask

    // reset, then a channel; returns the cycles to lock and to tracking
    int          lock_cycles;
    int          track_cycles;
    bit          searched;
    logic [11:0] gain_at_close;

    task automatic wait_tracking(input int cycles);
        lock_cycles = -1;
        track_cycles = -1;
        searched = 1'b0;
        for (int k = 0; k < cycles && track_cycles < 0; k++) begin
            @(posedge clk_ref);
            if (lock && lock_cycles < 0)
                lock_cycles = k;
            if (model.ctrl.state == SEARCH || model.ctrl.state == PRECHARGE)
                searched = 1'b1;
            if (model.ctrl.state == CLOSE && model.ctrl.pump_en && !model.ctrl.pfd_en)
                gain_at_close = model.ctrl.gain;
            if (model.ctrl.state == TRACK)
                track_cycles = k;
        end
        while (!lock && lock_cycles < 0 && track_cycles >= 0 && track_cycles < cycles) begin
            @(posedge clk_ref);
            track_cycles++;
            if (lock)
                lock_cycles = track_cycles;
        end
    endtask

    task automatic start(input real f_vco_hz);
        rst_n = 1'b0;
        standby = 1'b0;
        repeat (4) @(posedge model.ref_source);
        rst_n = 1'b1;
        repeat (4) @(posedge model.ref_source);
        write_register(4'd1, 32'd3);
        write_register(4'd0, channel_word(f_vco_hz));
        wait_tracking(START_CYCLES);
    endtask

    // settled state: lock, band, failures and the frequency error
    task automatic check_locked(input real f_vco_hz, input int band_wanted, input bit lms_wanted);
        logic [31:0] status;
        real         f_hz;
        real         error_ppm;
        read_register(4'd2, status);
        measure_frequency(256, f_hz);
        error_ppm = (f_hz - channel_hz(channel_word(f_vco_hz))) / channel_hz(channel_word(f_vco_hz)) * 1.0e6;
        check(track_cycles >= 0 && lock_cycles >= 0 && lock, "locked and tracking",
              $sformatf("lock after %.2f us, tracking after %.2f us", lock_cycles / f_ref_hz * 1.0e6,
                        track_cycles / f_ref_hz * 1.0e6));
        check((status[11:8] == 4'(band_wanted) || band_distance(status[11:8], f_vco_hz)
               - band_distance(4'(band_wanted), f_vco_hz) < f_vco_hz / 256.0) && !status[1],
              "band of the nearest centre, to half a count",
              $sformatf("band %0d, nearest %0d, %.1f and %.1f MHz from the target, band_fail %0d", status[11:8],
                        band_wanted, band_distance(status[11:8], f_vco_hz) / 1.0e6,
                        band_distance(4'(band_wanted), f_vco_hz) / 1.0e6, status[1]));
        if (lms_wanted)
            check(!status[2] && magnitude(real'(model.ctrl.gain) - ideal_gain(f_vco_hz)) < 0.02 * ideal_gain(f_vco_hz),
                  "lms converged within 2% of the ideal gain", $sformatf("lms_fail %0d, gain %0d, ideal %.1f",
                  status[2], model.ctrl.gain, ideal_gain(f_vco_hz)));
        check(magnitude(error_ppm) < 5.0, "frequency error below 5 ppm", $sformatf("%.2f ppm over 256 cycles", error_ppm));
    endtask

    // ideal dtc gain at a channel, in 1/16 codes a vco period
    function automatic real ideal_gain(input real f_vco_hz);
        return 16.0 * 255.0 / (f_vco_hz * (dtc_delay_s[255] - dtc_delay_s[0]));
    endfunction

    // standby checks: gated clk_dtc edges while the divider is off, codes at close and reopen
    int          gated_off_edges = 0;
    real         last_gated_s = 0.0;
    real         osc_fall_s = 0.0;
    logic [11:0] gain_closed;
    logic [7:0]  trim_closed;
    logic [11:0] gain_opened;
    logic [7:0]  trim_opened;

    always @(posedge model.ctrl.dtc_gated) begin
        last_gated_s = now_s();
        if (!model.ctrl.div_en || !model.ctrl.osc_en)
            gated_off_edges++;
    end

    always @(negedge model.ctrl.osc_en) begin
        osc_fall_s = now_s();
        gain_closed = model.ctrl.gain;
        trim_closed = model.ctrl.trim;
    end

    always @(posedge model.ctrl.dtc_gate_enable) begin
        gain_opened = model.ctrl.gain;
        trim_opened = model.ctrl.trim;
    end

    real saved_dtc [CODES];
    real saved_up [SCALES][MAX_POINTS];
    real saved_dn [SCALES][MAX_POINTS];
    real saved_freq [BANDS][MAX_POINTS];
    real saved_offset;

    initial begin
        real         f_vco;
        real         f_target;
        logic [31:0] status;
        logic [31:0] calibration;
        int          band_before;
        int          lock_held;
        int          cycles;
        bit          retuned;
        logic [3:0]  band_closed;
        logic [1:0]  scale_closed;

        // every flop starts at zero in this simulator, and a reset held low from
        // time zero gives no edge, so each domain's reset is pulsed once by force
        force model.ctrl.ref_reset.q = 1'b1;
        force model.ctrl.dtc_reset.q = 1'b1;
        #1;
        force model.ctrl.ref_reset.q = 1'b0;
        force model.ctrl.dtc_reset.q = 1'b0;
        #1;
        release model.ctrl.ref_reset.q;
        release model.ctrl.dtc_reset.q;

        wait (loaded);
        saved_dtc = dtc_delay_s;
        saved_up = pump_up_a;
        saved_dn = pump_dn_a;
        saved_freq = band_freq_hz;
        saved_offset = sampler_offset_s;

        // cold starts
        for (int k = 0; k < 3; k++) begin
            f_vco = k == 0 ? 1558.8e6 : k == 1 ? 1732.0e6 : 1856.0e6;
            case_name = $sformatf("cold start %.1f MHz", f_vco / 2.0e6);
            start(f_vco);
            check_locked(f_vco, nearest_band(f_vco), k != 2);
            $display("figure %s: cold start %.2f us, band %0d, scale %0d, gain %0d (ideal %.0f), trim %0d",
                     case_name, track_cycles / f_ref_hz * 1.0e6, model.ctrl.band, model.ctrl.scale,
                     model.ctrl.gain, ideal_gain(f_vco), model.ctrl.trim);
            if (k == 2)
                check(model.ctrl.gain == gain_at_close, "lms frozen at zero fraction",
                      $sformatf("gain %0d, %0d when the loop closed", model.ctrl.gain, gain_at_close));
        end

        // a fraction whose residue sweeps slower than the loop follows
        f_vco = 1728.4e6;
        case_name = "cold start 864.2 MHz, fraction 1/160";
        start(f_vco);
        check_locked(f_vco, nearest_band(f_vco), 1'b1);
        $display("figure %s: cold start %.2f us, gain %0d (ideal %.0f)", case_name,
                 track_cycles / f_ref_hz * 1.0e6, model.ctrl.gain, ideal_gain(f_vco));

        // every channel at 200 kHz spacing, each reached by a retune from the one before
        case_name = "every channel, retuned in turn";
        begin
            int  channels;
            int  unlocked;
            int  far_band;
            int  lms_failed;
            int  off_frequency;
            real worst_ppm;
            real worst_track_us;
            real f_hz;
            real error_ppm;
            logic [31:0] status;
            channels = 0;
            unlocked = 0;
            far_band = 0;
            lms_failed = 0;
            off_frequency = 0;
            worst_ppm = 0.0;
            worst_track_us = 0.0;
            start(2.0e6 * 779.0);
            for (int range = 0; range < 3; range++) begin
                real low;
                real high;
                low = range == 0 ? 779.0 : range == 1 ? 863.0 : 902.0;
                high = range == 0 ? 787.0 : range == 1 ? 870.0 : 928.0;
                for (real lo_mhz = low; lo_mhz < high + 0.01; lo_mhz += 0.2) begin
                    f_vco = 2.0e6 * lo_mhz;
                    write_register(4'd0, channel_word(f_vco));
                    repeat (4) @(posedge clk_ref);
                    wait_tracking(START_CYCLES);
                    read_register(4'd2, status);
                    if (band_distance(status[11:8], f_vco) - band_distance(4'(nearest_band(f_vco)), f_vco)
                        >= f_vco / 256.0)
                        $display("figure %s: %.1f MHz in band %0d, %.1f MHz from its centre, nearest %0d at %.1f MHz",
                                 case_name, lo_mhz, status[11:8], band_distance(status[11:8], f_vco) / 1.0e6,
                                 nearest_band(f_vco), band_distance(4'(nearest_band(f_vco)), f_vco) / 1.0e6);
                    measure_frequency(256, f_hz);
                    error_ppm = (f_hz - channel_hz(channel_word(f_vco))) / channel_hz(channel_word(f_vco)) * 1.0e6;
                    channels++;
                    unlocked += track_cycles < 0 || lock_cycles < 0 || !lock;
                    lms_failed += status[2];
                    if (status[2])
                        $display("figure %s: lms_fail at %.1f MHz, gain %0d (ideal %.0f), retune %.1f us",
                                 case_name, lo_mhz, model.ctrl.gain, ideal_gain(f_vco), track_cycles / f_ref_hz * 1.0e6);
                    far_band += band_distance(status[11:8], f_vco) - band_distance(4'(nearest_band(f_vco)), f_vco)
                                >= f_vco / 256.0 || status[1];
                    off_frequency += magnitude(error_ppm) >= 5.0;
                    if (magnitude(error_ppm) > worst_ppm)
                        worst_ppm = magnitude(error_ppm);
                    if (track_cycles / f_ref_hz * 1.0e6 > worst_track_us)
                        worst_track_us = track_cycles / f_ref_hz * 1.0e6;
                end
            end
            check(unlocked == 0 && off_frequency == 0, "every channel locked within 5 ppm",
                  $sformatf("%0d channels, %0d unlocked, %0d at 5 ppm or more, worst %.2f ppm, longest retune %.1f us",
                            channels, unlocked, off_frequency, worst_ppm, worst_track_us));
            check(far_band == 0, "every band of the nearest centre, to half a count",
                  $sformatf("%0d of %0d channels in another band", far_band, channels));
            check(lms_failed == 0, "lms converged on every channel with a nonzero fraction",
                  $sformatf("lms_fail on %0d of %0d channels", lms_failed, channels));
        end

        // almost one band step above a band's centre
        f_vco = tuning_frequency(3, precharge_v) + 0.94 * (tuning_frequency(4, precharge_v) - tuning_frequency(3, precharge_v));
        case_name = $sformatf("0.94 of a step above band 3, %.1f MHz", f_vco / 2.0e6);
        start(f_vco);
        check_locked(f_vco, 4, 1'b1);

        // a dtc that spans 0.8 of a period: calibration cannot succeed
        f_vco = 1732.0e6;
        case_name = "dtc short of a period";
        for (int c = 0; c < CODES; c++)
            dtc_delay_s[c] = saved_dtc[0] + (saved_dtc[c] - saved_dtc[0]) * 0.8 / (f_vco * (saved_dtc[255] - saved_dtc[0]));
        start(f_vco);
        repeat (200) @(posedge clk_ref);
        read_register(4'd2, status);
        check(status[2] && model.ctrl.state == TRACK, "lms_fail set, sequencer tracking",
              $sformatf("status %h", status));
        check(model.ctrl.gain == model.ctrl.lms.good_gain && model.ctrl.gain != 12'd4095 && model.ctrl.gain != 12'd1024,
              "last good gain kept, off the rails", $sformatf("gain %0d, good gain %0d, ideal %.0f", model.ctrl.gain,
              model.ctrl.lms.good_gain, ideal_gain(f_vco)));
        calibration = {20'd0, model.ctrl.gain};
        lock_held = 0;
        repeat (1000) begin
            @(posedge clk_ref);
            lock_held += lock;
        end
        check(model.ctrl.gain == calibration[11:0] && (lock_held == 0 || lock_held == 1000),
              "gain frozen, lock held or never asserted", $sformatf("lock in %0d of 1000 cycles", lock_held));
        dtc_delay_s = saved_dtc;

        // sampler offset of 150 ps
        f_vco = 1732.0e6;
        case_name = "sampler offset 150 ps";
        sampler_offset_s = 150.0e-12;
        start(f_vco);
        check_locked(f_vco, nearest_band(f_vco), 1'b1);
        repeat (2000) @(posedge clk_ref);
        check(magnitude(real'(model.ctrl.gain) - ideal_gain(f_vco)) < 0.01 * ideal_gain(f_vco), "gain within 1% of ideal",
              $sformatf("gain %0d, ideal %.1f, trim %0d", model.ctrl.gain, ideal_gain(f_vco), model.ctrl.trim));
        sampler_offset_s = saved_offset;

        // every band 30% faster, so 779.4 MHz lies below band 0 by more than half a step
        case_name = "target below every band";
        for (int b = 0; b < BANDS; b++)
            for (int i = 0; i < MAX_POINTS; i++)
                band_freq_hz[b][i] = saved_freq[b][i] * 1.3;
        start(1558.8e6);
        lock_held = 0;
        repeat (2000) begin
            @(posedge clk_ref);
            lock_held += lock;
        end
        read_register(4'd2, status);
        check(status[1] && status[7:4] == 4'd8 && !model.ctrl.pump_en, "band_fail, pump tri-stated",
              $sformatf("status %h, band %0d", status, status[11:8]));
        check(lock_held == 0 && lock_cycles < 0, "lock never asserted", $sformatf("lock in %0d cycles", lock_held));
        band_freq_hz = saved_freq;

        // loop stuck 3,000 ppm off: the pump delivers nothing and the oscillator moves
        f_vco = 1732.0e6;
        case_name = "loop stuck 3,000 ppm off";
        start(f_vco);
        check(lock, "locked before", $sformatf("lock %0d", lock));
        for (int s = 0; s < SCALES; s++)
            for (int i = 0; i < MAX_POINTS; i++) begin
                pump_up_a[s][i] = 0.0;
                pump_dn_a[s][i] = 0.0;
            end
        for (int b = 0; b < BANDS; b++)
            for (int i = 0; i < MAX_POINTS; i++)
                band_freq_hz[b][i] = saved_freq[b][i] * 1.003;
        cycles = -1;
        lock_held = 0;
        for (int k = 0; k < 2000; k++) begin
            @(posedge clk_ref);
            if (!lock && cycles < 0)
                cycles = k;
            if (cycles >= 0)
                lock_held += lock;
        end
        check(cycles >= 0 && cycles < 40 && lock_held == 0, "lock dropped and never asserted again",
              $sformatf("dropped after %0d cycles, asserted %0d cycles after", cycles, lock_held));
        pump_up_a = saved_up;
        pump_dn_a = saved_dn;
        band_freq_hz = saved_freq;

        // channel write from 784 to 915 MHz
        case_name = "retune 784 to 915 MHz";
        start(1568.0e6);
        band_before = model.ctrl.band;
        write_register(4'd0, channel_word(1830.0e6));
        repeat (4) @(posedge clk_ref);
        check(!model.ctrl.pump_en && model.ctrl.vctrl_pre, "pump tri-stated, vctrl precharged",
              $sformatf("pump_en %0d, vctrl_pre %0d", model.ctrl.pump_en, model.ctrl.vctrl_pre));
        wait_tracking(START_CYCLES);
        check(searched, "band search repeated", $sformatf("band %0d before, %0d after", band_before, model.ctrl.band));
        check_locked(1830.0e6, nearest_band(1830.0e6), 1'b1);

        // write in standby
        case_name = "write in standby";
        start(1568.0e6);
        @(negedge clk_ref) standby = 1'b1;
        repeat (100) @(posedge clk_ref);
        write_register(4'd0, channel_word(1830.0e6));
        repeat (100) @(posedge clk_ref);
        check(model.ctrl.state == SLEEP && !model.ctrl.osc_en, "write kept asleep",
              $sformatf("state %0d", model.ctrl.state));
        @(negedge clk_ref) standby = 1'b0;
        wait_tracking(START_CYCLES);
        check(searched, "wake takes the retune path", $sformatf("band %0d", model.ctrl.band));
        check_locked(1830.0e6, nearest_band(1830.0e6), 1'b1);

        // standby and wake keep the codes
        f_vco = 1732.0e6;
        case_name = "standby and wake";
        start(f_vco);
        repeat (2000) @(posedge clk_ref);
        band_closed = model.ctrl.band;
        scale_closed = model.ctrl.scale;
        gated_off_edges = 0;
        @(negedge clk_ref) standby = 1'b1;
        repeat (100) @(posedge clk_ref);
        check(!model.ctrl.osc_en && !model.ctrl.div_en && !model.ctrl.pump_en && last_gated_s < osc_fall_s,
              "gate closed before the blocks went off", $sformatf("last gated edge %.1f ns before osc_en fell",
              (osc_fall_s - last_gated_s) * 1.0e9));
        #(1.0e-3 * FEMTO);
        @(negedge clk_ref) standby = 1'b0;
        wait_tracking(START_CYCLES);
        check(!searched && gated_off_edges == 0, "wake skips band search, no gated edge with the divider off",
              $sformatf("searched %0d, gated edges while off %0d", searched, gated_off_edges));
        check(gain_opened == gain_closed && trim_opened == trim_closed && model.ctrl.band == band_closed
              && model.ctrl.scale == scale_closed, "codes kept",
              $sformatf("gain %0d/%0d, trim %0d/%0d, band %0d/%0d", gain_opened, gain_closed, trim_opened,
                        trim_closed, model.ctrl.band, band_closed));
        check(lock_cycles >= 0, "lock again after 1 ms of standby",
              $sformatf("lock after %.2f us", lock_cycles / f_ref_hz * 1.0e6));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic bench finished");
        $finish;
    end

endmodule
