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

    logic        clk_ref = 1'b0;
    logic        vco = 1'b0;
    logic        div = 1'b0;
    logic        clk_dtc = 1'b0;
    logic        early = 1'b0;
    logic        rst_n;
    logic [3:0]  band_preset = 4'd8;
    logic [4:0]  n_int = 5'd27;
    logic [23:0] frac = '0;
    logic [11:0] gain_preset = 12'(EXACT_GAIN);
    logic [7:0]  trim_preset = 8'd128;
    logic [1:0]  scale_preset = 2'd1;
    logic        lms_enable = 1'b0;
    logic        offset_enable = 1'b0;

    logic [3:0]  p;
    logic [7:0]  dtc_code;
    logic [7:0]  trim;
    logic [3:0]  band;
    logic [1:0]  scale;
    logic        ring_en;
    logic        pump_en;
    logic        vctrl_pre;
    logic        vctrl_dis;

    lindrel_ctrl dut (.*);

    int passed = 0;
    int failed = 0;

    real vco_period = REF_PERIOD / 27.0;
    real lsb = REF_PERIOD / 27.0 * 16.0 / EXACT_GAIN;
    real ref_origin = 0.0;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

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

    // oscillator on absolute edge times, so rounding never accumulates
    initial begin
        real next;
        next = 0.0;
        forever begin
            next = next + vco_period / 2.0;
            #(next - $realtime) vco = !vco;
        end
    end

    // divider reads the modulus late in the cycle, as the 2/3 chain does
    int   count = 0;
    int   modulus = 24;
    real  div_rise = 0.0;
    int   p_errors = 0;

    always @(posedge vco) begin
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

    always @(p)
        if ($realtime - div_rise > 4000.0)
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

    // sampler, clocked by the dtc output through the trim delay
    always @(posedge clk_dtc) begin
        real decide;
        real phase;
        decide = $realtime + (int'(trim) - 128) * TRIM_STEP + SAMPLER_OFFSET;
        phase = (decide - ref_origin) / REF_PERIOD;
        early <= #(TRIM_BASE + trim * TRIM_STEP + CLOCK_TO_Q) (phase - $floor(phase) < 0.5);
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

    task automatic start_channel(input int n, input int f, input int gain);
        rst_n = 1'b0;
        lms_enable = 1'b0;
        offset_enable = 1'b0;
        n_int = 5'(n);
        frac = 24'(f);
        gain_preset = 12'(gain);
        trim_preset = 8'd128;
        vco_period = REF_PERIOD / (n + f / FULL_SCALE);
        lsb = vco_period * 16.0 / EXACT_GAIN;
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (40) @(posedge clk_dtc);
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
        align_reference();
        offset_enable = 1'b1;
        repeat (64 * 80) @(posedge clk_dtc);
        early_count = 0;
        edge_count = 0;
        repeat (1024) @(posedge clk_dtc);
        early_rate = real'(early_count) / edge_count;
        $display("      %s: offset loop trim %0d, early rate %.3f", name, trim, early_rate);
        check(early_rate > 0.4 && early_rate < 0.6, {"offset loop balance, ", name});

        lms_enable = 1'b1;
        repeat (8000) @(posedge clk_dtc);
        edge_count = 0;
        gain_sum = 0.0;
        repeat (1024) @(posedge clk_dtc);
        mean_gain = gain_sum / edge_count;
        $display("      %s: lms gain %.2f LSB after 8000 edges from 2649 (exact %0d), trim %0d",
                 name, mean_gain, EXACT_GAIN, trim);
        check(mean_gain > EXACT_GAIN - 4.0 && mean_gain < EXACT_GAIN + 4.0, {"lms convergence, ", name});
    endtask

    function automatic bit outputs_known;
        return !$isunknown({p, dtc_code, trim, band, scale, ring_en, pump_en, vctrl_pre, vctrl_dis});
    endfunction

    // release order of the analog enables
    real ring_rise;
    real dis_fall;
    real pump_rise;

    always @(posedge ring_en) ring_rise = $realtime;
    always @(negedge vctrl_dis) dis_fall = $realtime;
    always @(posedge pump_en) pump_rise = $realtime;

    initial begin
        // reset from power-up, before any clock edge
        #0 rst_n = 1'b0;
        #1;
        check(outputs_known() && !ring_en && vctrl_dis && !pump_en && !vctrl_pre,
              "reset at power-up");

        // release order
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (16) @(posedge clk_ref);
        $display("      ring_en rises at %.1f ns, vctrl_dis falls at %.1f ns, pump_en rises at %.1f ns",
                 ring_rise / 1000.0, dis_fall / 1000.0, pump_rise / 1000.0);
        check(ring_en && !vctrl_dis && pump_en && ring_rise < dis_fall && dis_fall < pump_rise,
              "release order");

        // reset while running, checked before any clock edge
        @(posedge clk_dtc);
        #2000 rst_n = 1'b0;
        #1;
        check(outputs_known() && !ring_en && vctrl_dis && !pump_en && !vctrl_pre
              && p == n_int[3:0] && dtc_code == 8'd0, "reset while running");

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

        // lms freezes at zero fraction
        start_channel(28, 0, 2649);
        align_reference();
        offset_enable = 1'b1;
        lms_enable = 1'b1;
        repeat (2000) @(posedge clk_dtc);
        $display("      zero fraction: gain %0d, p %0d, code %0d", dut.gain, p, dtc_code);
        check(dut.gain == 12'd2649 && p == 4'd12 && dtc_code == 8'd0, "lms frozen at zero fraction");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
