module lindrel_ctrl (
    input  logic        clk_ref,
    input  logic        clk_dtc,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        early,
    input  logic        window,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        lock,
    output logic [3:0]  p,
    output logic [7:0]  dtc_code,
    output logic [7:0]  trim,
    output logic [3:0]  band,
    output logic [1:0]  scale,
    output logic        ring_en,
    output logic        osc_en,
    output logic        div_en,
    output logic        pump_en,
    output logic        pfd_en,
    output logic        vctrl_pre,
    output logic        vctrl_dis
);

    localparam int RESIDUE_BITS = 12;
    localparam logic [4:0]  N_INT_RESET = 5'd27;
    localparam logic [23:0] FRAC_RESET = 24'd2254438;

    logic        ref_rst_n;
    logic        dtc_rst_n;
    logic        ref_gated;
    logic        dtc_gated;

    // register fields
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic        lms_enable;
    logic        offset_enable;
    logic        band_override_enable;
    logic [3:0]  band_override;
    logic        scale_override_enable;
    logic [1:0]  scale_override;
    logic        retune_pending;
    logic        retune_taken;
    logic        rescale_gain;
    logic        gain_load;
    logic [11:0] load_gain;
    logic        gain_load_on;

    // channel in use, loaded when a retune is taken
    logic [4:0]  active_n_int;
    logic [23:0] active_frac;

    // sequencer
    logic [3:0]  state;
    logic        band_fail;
    logic        lms_fail;
    logic        search_run;
    logic        search_done;
    logic        search_fail;
    logic        lock_enable;
    logic        offset_search;
    logic        offset_run;
    logic        lms_run;
    logic        lms_coarse;
    logic        ref_run;
    logic        dtc_run;

    // band search
    logic        count_open;
    logic [8:0]  count;
    logic [1:0]  chosen_scale;

    // clk_dtc domain
    logic        late;
    logic        lms_on;
    logic        lms_coarse_on;
    logic        lms_restore;
    logic        offset_search_on;
    logic        offset_on;
    logic        offset_done;
    logic        lms_converged;
    logic [23:0] residue;
    logic [11:0] gain;

    // clock gate control
    logic        divider_started;
    logic        dtc_run_sync;
    logic        dtc_gate_enable;

    // crossings back into clk_ref
    logic        dtc_open;
    logic        offset_done_ref;
    logic        lms_converged_ref;
    logic [11:0] gain_ref;
    logic [7:0]  trim_ref;

    // reset release per domain
    synchroniser ref_reset (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    synchroniser dtc_reset (.clk(clk_dtc), .rst_n(rst_n), .d(1'b1), .q(dtc_rst_n));

    // clk_ref ahead of the standby gate
    registers #(.N_INT_RESET(N_INT_RESET), .FRAC_RESET(FRAC_RESET)) registers (
        .clk(clk_ref),
        .rst_n(ref_rst_n),
        .addr(reg_addr),
        .wdata(reg_wdata),
        .we(reg_we),
        .rdata(reg_rdata),
        .n_int(n_int),
        .frac(frac),
        .lms_enable(lms_enable),
        .offset_enable(offset_enable),
        .band_override_enable(band_override_enable),
        .band_override(band_override),
        .scale_override_enable(scale_override_enable),
        .scale_override(scale_override),
        .retune_pending(retune_pending),
        .retune_taken(retune_taken),
        .lock(lock),
        .band_fail(band_fail),
        .lms_fail(lms_fail),
        .state(state),
        .band(band),
        .scale(scale),
        .gain(gain_ref),
        .trim(trim_ref)
    );

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            active_n_int <= N_INT_RESET;
            active_frac <= FRAC_RESET;
        end else if (retune_taken) begin
            active_n_int <= n_int;
            active_frac <= frac;
        end

    sequencer sequencer (
        .clk(clk_ref),
        .rst_n(ref_rst_n),
        .standby(standby),
        .retune_pending(retune_pending),
        .retune_taken(retune_taken),
        .rescale_gain(rescale_gain),
        .lms_enable(lms_enable),
        .offset_enable(offset_enable),
        .frac_zero(active_frac == '0),
        .search_run(search_run),
        .search_done(search_done),
        .search_fail(search_fail),
        .lock_enable(lock_enable),
        .lock(lock),
        .offset_search(offset_search),
        .offset_run(offset_run),
        .offset_done(offset_done_ref),
        .lms_run(lms_run),
        .lms_coarse(lms_coarse),
        .lms_converged(lms_converged_ref),
        .lms_fail(lms_fail),
        .band_fail(band_fail),
        .ref_run(ref_run),
        .dtc_run(dtc_run),
        .dtc_open(dtc_open),
        .ring_en(ring_en),
        .osc_en(osc_en),
        .div_en(div_en),
        .pump_en(pump_en),
        .pfd_en(pfd_en),
        .vctrl_pre(vctrl_pre),
        .vctrl_dis(vctrl_dis),
        .state(state)
    );

    gain_scaler #(.REFERENCE_RESET({N_INT_RESET, FRAC_RESET[23:13]})) gain_scaler (
        .clk(clk_ref),
        .rst_n(ref_rst_n),
        .start(rescale_gain),
        .ratio({active_n_int, active_frac[23:13]}),
        .gain(gain_ref),
        .load(gain_load),
        .load_gain(load_gain)
    );

    // clk_ref behind the standby gate
    clock_gate ref_gate (.clk(clk_ref), .enable(ref_run), .gated(ref_gated));

    band_search band_search (
        .clk(ref_gated),
        .rst_n(ref_rst_n),
        .run(search_run),
        .override_enable(band_override_enable),
        .override_band(band_override),
        .count(count),
        .open(count_open),
        .band(band),
        .scale(chosen_scale),
        .done(search_done),
        .fail(search_fail)
    );

    assign scale = scale_override_enable ? scale_override : chosen_scale;

    lock_detect lock_detect (
        .clk(ref_gated),
        .rst_n(ref_rst_n),
        .enable(lock_enable),
        .window(window),
        .lock(lock)
    );

    // clk_dtc gate: it opens two divider edges after the divider is released,
    // and div_en low clears it at once because the divider then stops
    synchroniser divider_start (.clk(clk_dtc), .rst_n(rst_n && div_en), .d(1'b1), .q(divider_started));
    synchroniser dtc_run_cross (.clk(clk_dtc), .rst_n(dtc_rst_n), .d(dtc_run), .q(dtc_run_sync));

    assign dtc_gate_enable = divider_started && dtc_run_sync;

    clock_gate dtc_gate (.clk(clk_dtc), .enable(dtc_gate_enable), .gated(dtc_gated));

    // crossings into clk_dtc
    // the sampler reads the reference, so a dtc edge after it reads late
    synchroniser early_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(!early), .q(late));
    synchroniser lms_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(lms_run), .q(lms_on));
    synchroniser coarse_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(lms_coarse), .q(lms_coarse_on));
    synchroniser restore_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(lms_fail), .q(lms_restore));
    synchroniser search_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(offset_search), .q(offset_search_on));
    synchroniser offset_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(offset_run), .q(offset_on));
    synchroniser load_cross (.clk(dtc_gated), .rst_n(dtc_rst_n), .d(gain_load), .q(gain_load_on));

    // band search count
    edge_counter edge_counter (
        .clk(dtc_gated),
        .rst_n(dtc_rst_n),
        .open(count_open),
        .count(count)
    );

    // fractional path
    accumulator accumulator (
        .clk(dtc_gated),
        .rst_n(dtc_rst_n),
        .n_int(active_n_int),
        .frac(active_frac),
        .residue(residue),
        .p(p)
    );

    dtc_code #(.RESIDUE_BITS(RESIDUE_BITS)) code_register (
        .clk(dtc_gated),
        .rst_n(dtc_rst_n),
        .residue(residue[23 -: RESIDUE_BITS]),
        .gain(gain),
        .code(dtc_code)
    );

    // calibration
    offset_loop offset_loop (
        .clk(dtc_gated),
        .rst_n(dtc_rst_n),
        .search(offset_search_on),
        .enable(offset_on),
        .late(late),
        .trim(trim),
        .done(offset_done)
    );

    lms lms (
        .clk(dtc_gated),
        .rst_n(dtc_rst_n),
        .enable(lms_on),
        .coarse(lms_coarse_on),
        .restore(lms_restore),
        .load(gain_load_on),
        .load_gain(load_gain),
        .late(late),
        .frac(active_frac),
        .residue(residue[23:21]),
        .gain(gain),
        .converged(lms_converged)
    );

    // crossings back into clk_ref
    synchroniser open_cross (.clk(clk_ref), .rst_n(ref_rst_n), .d(dtc_gate_enable), .q(dtc_open));
    synchroniser offset_done_cross (.clk(clk_ref), .rst_n(ref_rst_n), .d(offset_done), .q(offset_done_ref));
    synchroniser converged_cross (.clk(clk_ref), .rst_n(ref_rst_n), .d(lms_converged), .q(lms_converged_ref));
    bus_synchroniser #(.WIDTH(12)) gain_cross (.clk(clk_ref), .rst_n(ref_rst_n), .d(gain), .q(gain_ref));
    bus_synchroniser #(.WIDTH(8)) trim_cross (.clk(clk_ref), .rst_n(ref_rst_n), .d(trim), .q(trim_ref));

endmodule
