`timescale 1fs/1fs

module lindrel_model
    import lindrel_model_pkg::*;
(
    input  logic        rst_n,
    input  logic        standby,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        lock,
    output logic        clk_ref
);

    logic       ref_source = 1'b0;
    logic       clk_dtc;
    logic       div_out;
    logic       early;
    logic       window;
    logic       up;
    logic       dn;
    logic [3:0] p;
    logic [7:0] dtc_code;
    logic [7:0] trim;
    logic [3:0] band;
    logic [1:0] scale;
    logic       ring_en;
    logic       osc_en;
    logic       div_en;
    logic       pump_en;
    logic       pfd_en;
    logic       vctrl_pre;
    logic       vctrl_dis;

    real        pump_current_a;
    real        switch_conductance_s;
    real        switch_source_v;
    logic       pump_changed;
    segment_t   segment;
    logic       segment_changed;
    int         count_cycles;
    logic       count_restart;
    logic       count_active;
    logic       count_request;
    logic       count_reached;
    longint     sample_whole;
    real        sample_part;
    real        frequency_hz;

    // reference source on absolute edge times; reference_shift_s moves the edges still to come
    real reference_shift_s = 0.0;
    longint reference_edges = 0;

    initial begin
        string path;
        real period;
        real next;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "lindrel_model: no +params=FILE");
        load(path);
        period = 1.0 / f_ref_hz;
        forever begin
            next = real'(reference_edges + 1) * period + reference_shift_s;
            reference_edges++;
            if (next > now_s() + 1.0e-12) begin
                #((next - now_s()) * FEMTO) ref_source = 1'b1;
                #(0.5 * period * FEMTO) ref_source = 1'b0;
            end
        end
    end

    model_ref_buffer ref_buffer (
        .ref_in(ref_source),
        .ref_out(clk_ref)
    );

    lindrel_ctrl ctrl (
        .clk_ref(clk_ref),
        .clk_dtc(clk_dtc),
        .rst_n(rst_n),
        .standby(standby),
        .early(early),
        .window(window),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .p(p),
        .dtc_code(dtc_code),
        .trim(trim),
        .band(band),
        .scale(scale),
        .ring_en(ring_en),
        .osc_en(osc_en),
        .div_en(div_en),
        .pump_en(pump_en),
        .pfd_en(pfd_en),
        .vctrl_pre(vctrl_pre),
        .vctrl_dis(vctrl_dis)
    );

    model_oscillator oscillator (
        .en(ring_en && osc_en),
        .band(band),
        .segment(segment),
        .segment_changed(segment_changed),
        .count_cycles(count_cycles),
        .count_restart(count_restart),
        .count_active(count_active),
        .count_request(count_request),
        .sample(ref_source),
        .count_reached(count_reached),
        .sample_whole(sample_whole),
        .sample_part(sample_part),
        .frequency_hz(frequency_hz)
    );

    model_divider divider (
        .en(div_en),
        .p(p),
        .count_reached(count_reached),
        .frequency_hz(frequency_hz),
        .count_cycles(count_cycles),
        .count_restart(count_restart),
        .count_active(count_active),
        .count_request(count_request),
        .div_out(div_out)
    );

    model_dtc dtc (
        .div_in(div_out),
        .code(dtc_code),
        .dtc_out(clk_dtc)
    );

    model_pfd pfd (
        .ref_in(clk_ref),
        .div_in(clk_dtc),
        .en(pfd_en),
        .trim(trim),
        .up(up),
        .dn(dn),
        .early(early),
        .window(window)
    );

    model_pump pump (
        .up(up),
        .dn(dn),
        .en(pump_en),
        .scale(scale),
        .pre(vctrl_pre),
        .dis(vctrl_dis),
        .segment(segment),
        .current_a(pump_current_a),
        .conductance_s(switch_conductance_s),
        .source_v(switch_source_v),
        .changed(pump_changed)
    );

    model_filter filter (
        .current_a(pump_current_a),
        .conductance_s(switch_conductance_s),
        .source_v(switch_source_v),
        .changed(pump_changed),
        .segment(segment),
        .segment_changed(segment_changed)
    );

endmodule
