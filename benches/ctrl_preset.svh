localparam logic [23:0] PRESET_PREVIOUS = RESIDUE - FRAC;
localparam logic [27:0] PRESET_PRODUCT = PRESET_PREVIOUS[23:12] * GAIN + 28'd32768;
localparam logic [7:0]  PRESET_CODE = PRESET_PRODUCT[27:24] != '0 ? 8'd255 : PRESET_PRODUCT[23:16];

initial begin
    logic [23:0] history_residue;
    logic [14:0] history;

    // residues of the five edges before the preset one, newest last
    history_residue = PRESET_PREVIOUS - 24'(4) * FRAC;
    for (int k = 0; k < 5; k++) begin
        history = {history[11:0], history_residue[23:21]};
        history_residue = history_residue + FRAC;
    end

    // reset release and clock gates
    force ctrl.ref_reset.meta = 1'b1;
    force ctrl.ref_reset.q = 1'b1;
    force ctrl.dtc_reset.meta = 1'b1;
    force ctrl.dtc_reset.q = 1'b1;
    force ctrl.divider_start.meta = 1'b1;
    force ctrl.divider_start.q = 1'b1;
    force ctrl.dtc_run_cross.meta = 1'b1;
    force ctrl.dtc_run_cross.q = 1'b1;
    force ctrl.dtc_gate.enable_latched = 1'b1;
    force ctrl.ref_gate.enable_latched = 1'b1;

    // registers and the channel in use
    force ctrl.registers.n_int = N_INT;
    force ctrl.registers.frac = FRAC;
    force ctrl.registers.lms_enable = TRACKING;
    force ctrl.registers.offset_enable = TRACKING;
    force ctrl.registers.band_override_enable = 1'b0;
    force ctrl.registers.scale_override_enable = 1'b0;
    force ctrl.registers.retune_pending = 1'b0;
    force ctrl.active_n_int = N_INT;
    force ctrl.active_frac = FRAC;

    // sequencer in tracking, loop closed
    force ctrl.sequencer.state = 4'd7;
    force ctrl.sequencer.timer = '0;
    force ctrl.sequencer.lms_fail = 1'b0;
    force ctrl.sequencer.band_fail = 1'b0;
    force ctrl.sequencer.ring_en = 1'b1;
    force ctrl.sequencer.osc_en = 1'b1;
    force ctrl.sequencer.div_en = 1'b1;
    force ctrl.sequencer.dtc_run = 1'b1;
    force ctrl.sequencer.ref_run = 1'b1;
    force ctrl.sequencer.pump_en = 1'b1;
    force ctrl.sequencer.pfd_en = 1'b1;
    force ctrl.sequencer.vctrl_pre = 1'b0;
    force ctrl.sequencer.vctrl_dis = 1'b0;
    force ctrl.sequencer.search_run = 1'b0;
    force ctrl.sequencer.lock_enable = 1'b1;

    // band and pump scale
    force ctrl.band_search.band = BAND;
    force ctrl.band_search.scale = SCALE;

    // lock, already counted when tracking
    force ctrl.lock_detect.window_cross.meta = TRACKING;
    force ctrl.lock_detect.window_cross.q = TRACKING;
    force ctrl.lock_detect.count = TRACKING ? 8'd128 : 8'd0;
    force ctrl.lock_detect.lock = TRACKING;

    // fractional path and calibration
    force ctrl.accumulator.residue = RESIDUE;
    force ctrl.accumulator.carry = RESIDUE < FRAC;
    force ctrl.accumulator.carry_late = PRESET_PREVIOUS < FRAC;
    force ctrl.code_register.code = PRESET_CODE;
    force ctrl.lms.gain = GAIN;
    force ctrl.lms.good_gain = GAIN;
    force ctrl.lms.history = history;
    force ctrl.offset_loop.trim = TRIM;
    force ctrl.gain_scaler.reference = {N_INT, FRAC[23:13]};

    // reset of every register not forced, through the released reset of each
    // domain, because Verilator does not restore an input port on release
    #1;
    force ctrl.ref_reset.q = 1'b0;
    force ctrl.dtc_reset.q = 1'b0;
    #1;
    force ctrl.ref_reset.q = 1'b1;
    force ctrl.dtc_reset.q = 1'b1;

    @(posedge ctrl.clk_dtc);
    #1;
    release ctrl.ref_reset.meta;
    release ctrl.ref_reset.q;
    release ctrl.dtc_reset.meta;
    release ctrl.dtc_reset.q;
    release ctrl.divider_start.meta;
    release ctrl.divider_start.q;
    release ctrl.dtc_run_cross.meta;
    release ctrl.dtc_run_cross.q;
    release ctrl.dtc_gate.enable_latched;
    release ctrl.ref_gate.enable_latched;
    release ctrl.registers.n_int;
    release ctrl.registers.frac;
    release ctrl.registers.lms_enable;
    release ctrl.registers.offset_enable;
    release ctrl.registers.band_override_enable;
    release ctrl.registers.scale_override_enable;
    release ctrl.registers.retune_pending;
    release ctrl.active_n_int;
    release ctrl.active_frac;
    release ctrl.sequencer.state;
    release ctrl.sequencer.timer;
    release ctrl.sequencer.lms_fail;
    release ctrl.sequencer.band_fail;
    release ctrl.sequencer.ring_en;
    release ctrl.sequencer.osc_en;
    release ctrl.sequencer.div_en;
    release ctrl.sequencer.dtc_run;
    release ctrl.sequencer.ref_run;
    release ctrl.sequencer.pump_en;
    release ctrl.sequencer.pfd_en;
    release ctrl.sequencer.vctrl_pre;
    release ctrl.sequencer.vctrl_dis;
    release ctrl.sequencer.search_run;
    release ctrl.sequencer.lock_enable;
    release ctrl.band_search.band;
    release ctrl.band_search.scale;
    release ctrl.lock_detect.window_cross.meta;
    release ctrl.lock_detect.window_cross.q;
    release ctrl.lock_detect.count;
    release ctrl.lock_detect.lock;
    release ctrl.accumulator.residue;
    release ctrl.accumulator.carry;
    release ctrl.accumulator.carry_late;
    release ctrl.code_register.code;
    release ctrl.lms.gain;
    release ctrl.lms.good_gain;
    release ctrl.lms.history;
    release ctrl.offset_loop.trim;
    release ctrl.gain_scaler.reference;
end
