`timescale 1ps/1fs

module lindrel_ctrl_tb;

    localparam real REF_PERIOD = 15625.0;
    localparam real FULL_SCALE = 16777216.0;
    localparam int  EXACT_GAIN = 2408;
    localparam real DTC_BASE = 300.0;
    localparam real TRIM_STEP = 1.6;
    localparam real TRIM_BASE = 200.0;
    localparam real CLOCK_TO_Q = 100.0;
    localparam int  LINE_EDGES = 1000;

    // the sampler decides this much after its clock at trim 128
    localparam real SAMPLER_OFFSET = 80.0;

    // band centres of the tuned oscillator, 2:1 over 16 bands
    localparam real BAND_LOW_MHZ = 1350.0;

    real band_low_mhz = BAND_LOW_MHZ;

    // states of the sequencer
    localparam logic [3:0] PRECHARGE = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] LMS = 4'd6;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] FAIL = 4'd8;
    localparam logic [3:0] SLEEP = 4'd10;

    logic        clk_ref = 1'b0;
    logic        vco = 1'b0;
    logic        div = 1'b0;
    logic        clk_dtc = 1'b0;
    logic        early = 1'b0;
    logic        window = 1'b0;
    logic        rst_n;
    logic        standby = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    logic [31:0] reg_rdata;
    logic        lock;
    logic [3:0]  p;
    logic [7:0]  dtc_code;
    logic [7:0]  trim;
    logic [3:0]  band;
    logic [1:0]  scale;
    logic        ring_en;
    logic        osc_en;
    logic        div_en;
    logic        pump_en;
    logic        pfd_en;
    logic        vctrl_pre;
    logic        vctrl_dis;

    lindrel_ctrl dut (.*);

    int passed = 0;
    int failed = 0;

    real vco_period = REF_PERIOD / 27.0;
    real lsb = REF_PERIOD / 27.0 * 16.0 / EXACT_GAIN;
    real ref_origin = 0.0;
    bit  band_tuned = 1'b0;
    bit  window_forced = 1'b0;
    logic [11:0] preset_gain;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    function automatic real band_period(input logic [3:0] code);
        return 1.0e6 / (band_low_mhz * 2.0 ** (code / 15.0));
    endfunction

    always @(band)
        if (band_tuned)
            vco_period = band_period(band);

    // reference
    initial begin
        real next;
        next = 0.0;
        forever begin
            #(next - $realtime) clk_ref = 1'b1;
            #(REF_PERIOD / 2.0) clk_ref = 1'b0;
            next = ref_origin + ($floor(($realtime - ref_origin) / REF_PERIOD) + 1.0) * REF_PERIOD;
        end
    end

    // oscillator on absolute edge times, so rounding never accumulates; it
    // runs only while its tails are on
    initial begin
        real next;
        forever begin
            wait (osc_en === 1'b1);
            next = $realtime;
            while (osc_en === 1'b1) begin
                next = next + vco_period / 2.0;
                #(next - $realtime) vco = !vco;
            end
            vco = 1'b0;
        end
    end

    // divider reads the modulus late in the cycle, as the 2/3 chain does,
    // and holds its output low while it is not released
    int   count = 0;
    int   modulus = 24;
    real  div_rise = 0.0;
    int   p_errors = 0;

    always @(posedge vco)
        if (div_en !== 1'b1) begin
            count = 0;
            div = 1'b0;
        end else begin
            count++;
            if (count == 12)
                modulus = 16 + p;
            if (count == modulus / 2)
                div = 1'b0;
            if (count == modulus) begin
                div = 1'b1;
                div_rise = $realtime;
                count = 0;
            end
        end

    always @(negedge div_en) begin
        count = 0;
        div = 1'b0;
    end

    always @(p)
        if ($realtime - div_rise > 4000.0 && dut.dtc_gate_enable)
            p_errors++;

    // dtc
    logic [7:0] code_on_slope;
    int         slope_errors = 0;

    always @(posedge div) begin
        code_on_slope = dtc_code;
        clk_dtc <= #(DTC_BASE + dtc_code * lsb) 1'b1;
    end

    always @(negedge div)
        clk_dtc <= #(DTC_BASE) 1'b0;

    always @(posedge clk_dtc)
        if (dtc_code !== code_on_slope)
            slope_errors++;

    // sampler, clocked by the dtc output through the trim delay, reads the
    // reference still low when the dtc edge came first
    always @(posedge clk_dtc) begin
        real decide;
        real phase;
        decide = $realtime + (int'(trim) - 128) * TRIM_STEP + SAMPLER_OFFSET;
        phase = (decide - ref_origin) / REF_PERIOD;
        early <= #(TRIM_BASE + trim * TRIM_STEP + CLOCK_TO_Q) (phase - $floor(phase) >= 0.5);
    end

    // window: reference and dtc edges within 0.5 ns, settled 2 ns after the later edge
    real last_dtc_rise = -1.0e9;
    real last_ref_rise = -1.0e9;

    always @(posedge clk_dtc) last_dtc_rise = $realtime;

    always @(posedge clk_ref) begin
        last_ref_rise = $realtime;
        #3000.0;
        if (!window_forced)
            window = last_dtc_rise - last_ref_rise < 500.0 && last_ref_rise - last_dtc_rise < 500.0;
    end

    // dtc output edges
    real edge_time [LINE_EDGES];
    int  early_count;
    int  edge_count;
    real gain_sum;

    always @(posedge clk_dtc) begin
        edge_count++;
        early_count += early;
        gain_sum += dut.gain;
    end

    task automatic record(input int edges);
        for (int k = 0; k < edges; k++) begin
            @(posedge clk_dtc);
            edge_time[k] = $realtime;
        end
    endtask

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
        #1000.0;
        data = reg_rdata;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int cycles, output bit reached);
        reached = 1'b0;
        for (int k = 0; k < cycles && !reached; k++) begin
            @(posedge clk_ref);
            reached = dut.state == wanted;
        end
    endtask

    // place the reference on the mean dtc edge, as the locked pump would
    task automatic align_reference;
        real sum;
        record(64);
        sum = 0.0;
        for (int k = 0; k < 64; k++)
            sum += edge_time[k] - k * REF_PERIOD;
        ref_origin = sum / 64.0;
    endtask

    // reset, then run the channel with calibration off, a fixed band and a
    // preset gain, until the sequencer tracks
    task automatic start_channel(input int n, input int f, input int gain);
        bit reached;
        rst_n = 1'b0;
        band_tuned = 1'b0;
        window_forced = 1'b0;
        vco_period = REF_PERIOD / (n + f / FULL_SCALE);
        lsb = vco_period * 16.0 / EXACT_GAIN;
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        write_register(4'd1, 32'h0000_0084);
        write_register(4'd0, {3'd0, 5'(n), 24'(f)});
        wait_state(SEARCH, 200, reached);
        preset_gain = 12'(gain);
        force dut.lms.gain = preset_gain;
        @(posedge clk_ref);
        release dut.lms.gain;
        align_reference();
        wait_state(TRACK, 2000, reached);
        if (!reached)
            $display("      sequencer did not reach tracking, state %0d", dut.state);
        repeat (40) @(posedge clk_dtc);
    endtask

    task automatic line_test(input int n, input int f, input string name);
        real deviation;
        real low;
        real high;
        real span;
        start_channel(n, f, EXACT_GAIN);
        slope_errors = 0;
        p_errors = 0;
        record(LINE_EDGES);
        low = 1.0e30;
        high = -1.0e30;
        for (int k = 0; k < LINE_EDGES; k++) begin
            deviation = edge_time[k] - k * REF_PERIOD;
            if (deviation < low)
                low = deviation;
            if (deviation > high)
                high = deviation;
        end
        span = (high - low) / lsb;
        $display("      %s: N = %0d + %0d/2^24, deviation %.3f LSB peak to peak, %0d code and %0d p timing errors",
                 name, n, f, span, slope_errors, p_errors);
        check(span <= 1.1 && slope_errors == 0 && p_errors == 0, {"uniform dtc edges, ", name});
    endtask

    task automatic lms_test(input int n, input int f, input string name);
        real mean_gain;
        real early_rate;
        start_channel(n, f, 2649);
        write_register(4'd1, 32'h0000_0086);
        repeat (64 * 80) @(posedge clk_dtc);
        early_count = 0;
        edge_count = 0;
        repeat (1024) @(posedge clk_dtc);
        early_rate = real'(early_count) / edge_count;
        $display("      %s: offset loop trim %0d, early rate %.3f", name, trim, early_rate);
        check(early_rate > 0.4 && early_rate < 0.6, {"offset loop balance, ", name});

        write_register(4'd1, 32'h0000_0087);
        repeat (8000) @(posedge clk_dtc);
        edge_count = 0;
        gain_sum = 0.0;
        repeat (1024) @(posedge clk_dtc);
        mean_gain = gain_sum / edge_count;
        $display("      %s: lms gain %.2f LSB after 8000 edges from 2649 (exact %0d), trim %0d",
                 name, mean_gain, EXACT_GAIN, trim);
        check(mean_gain > EXACT_GAIN - 4.0 && mean_gain < EXACT_GAIN + 4.0, {"lms convergence, ", name});
    endtask

    // updates come once a residue wrap, so the gain is judged over many wraps
    int lms_updates;

    always @(posedge dut.dtc_gated)
        if (dut.lms.update)
            lms_updates++;

    task automatic slow_lms_test(input int n, input int f, input string name);
        real mean_gain;
        real wraps;
        start_channel(n, f, 2649);
        write_register(4'd1, 32'h0000_0087);
        repeat (16000) @(posedge clk_dtc);
        edge_count = 0;
        gain_sum = 0.0;
        lms_updates = 0;
        repeat (4096) @(posedge clk_dtc);
        mean_gain = gain_sum / edge_count;
        wraps = 4096.0 * (f < 8388608 ? f : 16777216 - f) / FULL_SCALE;
        $display("      %s: lms gain %.2f LSB after 16000 edges from 2649 (exact %0d), %0d updates in %.1f wraps",
                 name, mean_gain, EXACT_GAIN, lms_updates, wraps);
        check(mean_gain > EXACT_GAIN * 0.99 && mean_gain < EXACT_GAIN * 1.01
              && lms_updates <= int'(wraps) + 1 && lms_updates >= int'(wraps) - 1, {"lms at wraps, ", name});
    endtask

    // a reduction rather than $isunknown, which reads a known vector wider
    // than 32 bits as unknown in this Icarus
    function automatic bit outputs_known;
        return (^{reg_rdata, lock, p, dtc_code, trim, band, scale, ring_en, osc_en, div_en,
                  pump_en, pfd_en, vctrl_pre, vctrl_dis}) !== 1'bx;
    endfunction

    // release order of the analog enables
    real ring_rise;
    real dis_fall;
    real pre_rise;
    real search_start;
    real pump_rise;
    real pfd_rise;

    always @(posedge ring_en) ring_rise = $realtime;
    always @(negedge vctrl_dis) dis_fall = $realtime;
    always @(posedge vctrl_pre) pre_rise = $realtime;
    always @(posedge dut.search_run) search_start = $realtime;
    always @(posedge pump_en) pump_rise = $realtime;
    always @(posedge pfd_en) pfd_rise = $realtime;

    // band search on an oscillator whose band centres are known, with the
    // decision checked against the counts it read
    task automatic band_test(input real target_mhz, input string name);
        real         target_period;
        real         n_real;
        int          n;
        int          f;
        bit          reached;
        real         best_error;
        int          best_band;
        real         counted_step;
        real         offset;
        real         relative_gain;
        int          expected_scale;
        rst_n = 1'b0;
        band_tuned = 1'b1;
        window_forced = 1'b0;
        vco_period = band_period(band);
        n_real = target_mhz * 1.0e6 / 64.0e6;
        n = int'($floor(n_real));
        f = int'((n_real - n) * FULL_SCALE);
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        write_register(4'd1, 32'h0000_0003);
        write_register(4'd0, {3'd0, 5'(n), 24'(f)});
        wait_state(SEARCH, 200, reached);
        while (dut.state == SEARCH)
            @(posedge clk_ref);

        best_error = 1.0e9;
        best_band = 0;
        for (int b = 0; b < 16; b++)
            if ($abs(1.0e6 / band_period(4'(b)) - target_mhz) < best_error) begin
                best_error = $abs(1.0e6 / band_period(4'(b)) - target_mhz);
                best_band = b;
            end

        // the scale rule in real numbers, from the counts the search read
        counted_step = $abs(real'(dut.band_search.first_count) - real'(dut.band_search.second_count)) / 4.0;
        offset = 128.0 - 0.5 * (band == dut.band_search.kept ? real'(dut.band_search.kept_sum)
                                                              : real'(dut.band_search.other_sum));
        relative_gain = (4.0 * counted_step + 1.25 * offset) / 27.5;
        expected_scale = relative_gain > 1.2394 ? 0 : relative_gain > 0.9587 ? 1 : relative_gain > 0.7813 ? 2 : 3;

        $display("      %s: band %0d (nearest centre %0d), counts %0d %0d, step %.2f, offset %.1f, gain %.3f, scale %0d (rule %0d), band_fail %0b",
                 name, band, best_band, dut.band_search.first_count, dut.band_search.second_count,
                 counted_step, offset, relative_gain, scale, expected_scale, dut.band_fail);
        check(band == best_band && !dut.band_fail && dut.state != FAIL, {"band search picks the nearest centre, ", name});
        check(scale == expected_scale, {"scale rule, ", name});
    endtask

    // checks shared by the standby cases
    int  gated_edges_off = 0;
    real gate_last_edge = 0.0;
    real osc_fall = 0.0;
    real div_rise_time = 0.0;
    real gate_first_edge = 0.0;
    int  edges_before_open = 0;
    bit  div_on_ref_edge = 1'b1;

    always @(posedge dut.dtc_gated) begin
        gate_last_edge = $realtime;
        if (div_en !== 1'b1 || osc_en !== 1'b1)
            gated_edges_off++;
    end

    logic [11:0] gain_at_close;
    logic [7:0]  trim_at_close;
    logic [11:0] gain_at_open;
    logic [7:0]  trim_at_open;

    always @(negedge osc_en) begin
        osc_fall = $realtime;
        gain_at_close = dut.gain;
        trim_at_close = trim;
    end

    always @(posedge dut.dtc_gate_enable) begin
        gain_at_open = dut.gain;
        trim_at_open = trim;
    end

    always @(posedge div_en) begin
        div_rise_time = $realtime;
        div_on_ref_edge = $realtime - last_ref_rise < 100.0;
        edges_before_open = 0;
        @(posedge dut.dtc_gated);
        gate_first_edge = $realtime;
    end

    always @(posedge div)
        if (!dut.dtc_gate_enable)
            edges_before_open++;

    initial begin
        bit          reached;
        logic [31:0] status;
        logic [3:0]  band_kept;
        logic [1:0]  scale_kept;
        int          searches;
        int          lock_cycles;
        bit          lock_seen;

        // reset from power-up, before any clock edge
        #0 rst_n = 1'b0;
        #1;
        $display("      power-up: %b", {ring_en, osc_en, div_en, vctrl_dis, pump_en, pfd_en, vctrl_pre, lock});
        check(outputs_known() && !ring_en && !osc_en && !div_en && vctrl_dis && !pump_en && !pfd_en
              && !vctrl_pre && !lock, "reset at power-up");

        // start-up order: ring, then vctrl released and precharged, then band search, then pump and pfd
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        write_register(4'd1, 32'h0000_0084);
        wait_state(TRACK, 3000, reached);
        $display("      ring_en %.1f ns, vctrl_dis falls %.1f ns, vctrl_pre %.1f ns, search %.1f ns, pump_en %.1f ns, pfd_en %.1f ns",
                 ring_rise / 1000.0, dis_fall / 1000.0, pre_rise / 1000.0, search_start / 1000.0,
                 pump_rise / 1000.0, pfd_rise / 1000.0);
        check(reached && ring_en && !vctrl_dis && pump_en && pfd_en && ring_rise < dis_fall
              && dis_fall <= pre_rise && pre_rise < search_start && search_start < pump_rise
              && pump_rise <= pfd_rise, "start-up order");

        // reset while running, checked before any clock edge
        @(posedge clk_dtc);
        #2000 rst_n = 1'b0;
        #1;
        $display("      reset while running: %b p %0d code %0d", {ring_en, osc_en, div_en, vctrl_dis, pump_en, pfd_en, vctrl_pre, lock}, p, dtc_code);
        check(outputs_known() && !ring_en && !osc_en && !div_en && vctrl_dis && !pump_en && !pfd_en
              && !vctrl_pre && !lock && p == 4'd11 && dtc_code == 8'd0, "reset while running");

        // the reset gain belongs to 1736.6 MHz and is rescaled to the channel written
        begin
            int expected;
            rst_n = 1'b0;
            repeat (4) @(posedge clk_ref);
            rst_n = 1'b1;
            repeat (4) @(posedge clk_ref);
            write_register(4'd1, 32'h0000_0084);
            write_register(4'd0, {3'd0, 5'd24, 24'd5767168});
            wait_state(SEARCH, 200, reached);
            expected = (2400 * ((27 << 11) + (2254438 >> 13)) + ((24 << 11) + (5767168 >> 13)) / 2)
                       / ((24 << 11) + (5767168 >> 13));
            $display("      gain at band search %0d, rescaled from 2400 at 1736.6 MHz to N = 24.34375: %0d",
                     dut.gain, expected);
            check(reached && dut.gain == 12'(expected), "gain rescaled to the channel");
        end

        // code and modulus alignment
        line_test(27, 2254438, "0.134375");
        line_test(27, 25166, "0.0015");
        line_test(28, 16567501, "0.9875");
        line_test(24, 5767168, "0.34375");

        // offset loop, then lms from a gain 10 % high
        lms_test(27, 2254438, "0.134375");

        // residues alternate about one half here, so a residue paired with
        // the wrong edge drives the gain the wrong way
        lms_test(27, 8912896, "0.53125");

        // a fraction within 1/32 of an integer: lms learns from the edge after each wrap
        slow_lms_test(27, 104858, "0.00625");
        slow_lms_test(28, 16672358, "0.99375");

        // lms freezes at zero fraction
        start_channel(28, 0, 2649);
        write_register(4'd1, 32'h0000_0087);
        repeat (2000) @(posedge clk_dtc);
        $display("      zero fraction: gain %0d, p %0d, code %0d, lms_fail %0b", dut.gain, p, dtc_code, dut.lms_fail);
        check(dut.gain == 12'd2649 && p == 4'd12 && dtc_code == 8'd0 && !dut.lms_fail, "lms frozen at zero fraction");

        // lock after 128 cycles in the window, dropped on the first cycle outside
        start_channel(27, 2254438, EXACT_GAIN);
        window_forced = 1'b1;
        window = 1'b0;
        repeat (8) @(posedge clk_ref);
        window = 1'b1;
        lock_cycles = 0;
        while (!lock && lock_cycles < 300) begin
            @(posedge clk_ref);
            lock_cycles++;
        end
        $display("      lock asserted %0d reference cycles after the window opened", lock_cycles);
        check(lock_cycles >= 128 && lock_cycles <= 132, "lock after 128 cycles in the window");
        repeat (20) @(posedge clk_ref);
        @(negedge clk_ref) window = 1'b0;
        @(negedge clk_ref) window = 1'b1;
        lock_cycles = 0;
        lock_seen = 1'b0;
        repeat (6) begin
            @(posedge clk_ref);
            lock_seen |= !lock;
        end
        check(lock_seen, "lock dropped on one cycle outside");

        // a loop stuck 3,000 ppm off slips through the window and never holds lock
        window_forced = 1'b0;
        repeat (300) @(posedge clk_ref);
        lock_seen = lock;
        vco_period = vco_period * 1.003;
        lock_cycles = 0;
        repeat (2000) begin
            @(posedge clk_ref);
            lock_cycles += lock;
        end
        $display("      3,000 ppm off: lock held %0d of 2000 cycles (locked before: %0b)", lock_cycles, lock_seen);
        check(lock_seen && lock_cycles < 30, "lock drops 3,000 ppm off");

        // standby keeps the codes, the gate closes before the blocks go off
        start_channel(27, 2254438, EXACT_GAIN);
        write_register(4'd1, 32'h0000_0087);
        repeat (3000) @(posedge clk_ref);
        band_kept = band;
        scale_kept = scale;
        gated_edges_off = 0;
        @(negedge clk_ref) standby = 1'b1;
        wait_state(SLEEP, 50, reached);
        $display("      standby: last gated edge %.1f ns, osc_en falls %.1f ns", gate_last_edge / 1000.0,
                 osc_fall / 1000.0);
        check(reached && !osc_en && !div_en && !pump_en && !pfd_en && !vctrl_pre && !vctrl_dis && ring_en
              && gate_last_edge < osc_fall, "standby: gate closed before the blocks go off");
        repeat (200) @(posedge clk_ref);
        searches = 0;
        fork
            begin
                @(negedge clk_ref) standby = 1'b0;
                wait_state(TRACK, 200, reached);
            end
            begin
                repeat (200) begin
                    @(posedge clk_ref);
                    searches += dut.state == SEARCH || dut.state == PRECHARGE;
                end
            end
        join
        $display("      wake: div_en %.1f ns (on a reference edge %0b), %0d divider edges before the gate opened, first gated edge %.1f ns, pump_en %.1f ns, pfd_en %.1f ns",
                 div_rise_time / 1000.0, div_on_ref_edge, edges_before_open, gate_first_edge / 1000.0,
                 pump_rise / 1000.0, pfd_rise / 1000.0);
        check(reached && searches == 0 && div_on_ref_edge && edges_before_open >= 2
              && gate_first_edge < pump_rise && pump_rise <= pfd_rise, "wake skips band search, gate after divider edges");
        check(gated_edges_off == 0, "no gated clock edge with the divider off");
        $display("      kept: gain %0d/%0d, trim %0d/%0d, band %0d/%0d, scale %0d/%0d", gain_at_open, gain_at_close,
                 trim_at_open, trim_at_close, band, band_kept, scale, scale_kept);
        check(gain_at_open == gain_at_close && trim_at_open == trim_at_close && band == band_kept
              && scale == scale_kept, "codes kept through standby");

        // a write in standby is kept and wake retunes
        @(negedge clk_ref) standby = 1'b1;
        wait_state(SLEEP, 50, reached);
        write_register(4'd0, {3'd0, 5'd28, 24'd8388608});
        repeat (20) @(posedge clk_ref);
        @(negedge clk_ref) standby = 1'b0;
        wait_state(SEARCH, 200, reached);
        check(reached && dut.active_n_int == 5'd28 && dut.active_frac == 24'd8388608, "write in standby retunes on wake");

        // a channel write in tracking tri-states the pump, precharges and searches again
        wait_state(TRACK, 3000, reached);
        write_register(4'd0, {3'd0, 5'd27, 24'd2254438});
        repeat (3) @(posedge clk_ref);
        check(!pump_en && !pfd_en && vctrl_pre && dut.state == PRECHARGE, "channel write: pump off, vctrl precharged");
        wait_state(SEARCH, 200, reached);
        check(reached, "channel write: band search again");

        // band search
        band_test(1558.8, "779.4 MHz");
        band_test(1732.0, "866.0 MHz");
        band_test(1856.0, "928.0 MHz");
        band_test(BAND_LOW_MHZ * (2.0 ** (5.0 / 15.0) + 0.94 * (2.0 ** (6.0 / 15.0) - 2.0 ** (5.0 / 15.0))),
                  "0.94 of a step above band 5");

        // a target beyond every band fails and never locks
        rst_n = 1'b0;
        band_tuned = 1'b1;
        band_low_mhz = 1700.0;
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        write_register(4'd0, {3'd0, 5'd24, 24'd0});
        wait_state(FAIL, 2000, reached);
        lock_seen = 1'b0;
        repeat (300) begin
            @(posedge clk_ref);
            lock_seen |= lock;
        end
        read_register(4'd2, status);
        $display("      1536 MHz on bands from %.0f MHz: status %h", band_low_mhz, status);
        band_tuned = 1'b0;
        band_low_mhz = BAND_LOW_MHZ;
        check(reached && status[1] && !status[0] && !lock_seen && !pump_en, "band_fail, lock never asserted");

        // a dtc that cannot span a period: lms times out and keeps a gain off the rails
        start_channel(27, 2254438, EXACT_GAIN);
        lsb = vco_period / 300.0;
        write_register(4'd0, {3'd0, 5'd27, 24'd2254438});
        write_register(4'd1, 32'h0000_0087);
        wait_state(LMS, 3000, reached);
        wait_state(TRACK, 3000, reached);
        repeat (20) @(posedge clk_ref);
        read_register(4'd2, status);
        $display("      short dtc: status %h, gain %0d, good gain %0d", status, dut.gain, dut.lms.good_gain);
        check(reached && status[2] && dut.gain == dut.lms.good_gain && dut.gain != 12'd4095
              && dut.gain > 12'd3500, "lms time-out keeps the last good gain");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
