module sequencer #(
    parameter int RING_CYCLES = 16,
    parameter int PRECHARGE_CYCLES = 64,
    parameter int CLOSE_TIMEOUT = 1024,
    parameter int OFFSET_TIMEOUT = 512,
    parameter int LMS_COARSE_CYCLES = 128,
    parameter int LMS_TIMEOUT = 2560,
    parameter int GATE_CYCLES = 4,
    parameter int WAKE_CYCLES = 8,
    parameter int WAKE_TIMEOUT = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,

    input  logic       retune_pending,
    output logic       retune_taken,
    output logic       rescale_gain,
    input  logic       lms_enable,
    input  logic       offset_enable,
    input  logic       frac_zero,

    output logic       search_run,
    input  logic       search_done,
    input  logic       search_fail,
    output logic       lock_enable,
    input  logic       lock,
    output logic       offset_search,
    output logic       offset_run,
    input  logic       offset_done,
    output logic       lms_run,
    output logic       lms_coarse,
    input  logic       lms_converged,
    output logic       lms_fail,
    output logic       band_fail,

    output logic       ref_run,
    output logic       dtc_run,
    input  logic       dtc_open,

    output logic       ring_en,
    output logic       osc_en,
    output logic       div_en,
    output logic       pump_en,
    output logic       pfd_en,
    output logic       vctrl_pre,
    output logic       vctrl_dis,
    output logic [3:0] state
);

    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] RING = 4'd1;
    localparam logic [3:0] PRECHARGE = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] CLOSE = 4'd4;
    localparam logic [3:0] OFFSET = 4'd5;
    localparam logic [3:0] LMS = 4'd6;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] FAIL = 4'd8;
    localparam logic [3:0] SLEEP_ENTER = 4'd9;
    localparam logic [3:0] SLEEP = 4'd10;
    localparam logic [3:0] WAKE_RING = 4'd11;
    localparam logic [3:0] WAKE_CLOCK = 4'd12;

    logic        asleep;
    logic        awake_track;
    logic [11:0] timer;
    logic [3:0]  next;
    logic        restart_timer;
    logic        running;
    logic        lms_wanted;

    synchroniser standby_cross (.clk(clk), .rst_n(rst_n), .d(standby), .q(asleep));

    assign running = state >= PRECHARGE && state <= FAIL;
    assign lms_wanted = lms_enable && !frac_zero;

    // next state
    always_comb begin
        next = state;
        case (state)
            RESET:
                next = RING;
            RING:
                if (timer == 12'(RING_CYCLES - 1))
                    next = PRECHARGE;
            PRECHARGE:
                if (timer == 12'(PRECHARGE_CYCLES - 1))
                    next = SEARCH;
            SEARCH:
                if (search_done)
                    next = search_fail ? FAIL : CLOSE;
            CLOSE:
                if (lock || timer == 12'(CLOSE_TIMEOUT - 1))
                    next = offset_enable ? OFFSET : lms_wanted ? LMS : TRACK;
            OFFSET:
                if (offset_done || timer == 12'(OFFSET_TIMEOUT - 1))
                    next = lms_wanted ? LMS : TRACK;
            LMS:
                if (!lms_wanted || timer == 12'(LMS_TIMEOUT - 1)
                    || lms_converged && timer >= 12'(LMS_COARSE_CYCLES + 8))
                    next = TRACK;
            SLEEP_ENTER:
                if (timer == 12'(GATE_CYCLES - 1))
                    next = SLEEP;
            SLEEP:
                if (!asleep)
                    next = WAKE_RING;
            WAKE_RING:
                if (timer == 12'(WAKE_CYCLES - 1))
                    next = WAKE_CLOCK;
            WAKE_CLOCK:
                if (dtc_open || timer == 12'(WAKE_TIMEOUT - 1))
                    next = awake_track && dtc_open && !retune_pending ? TRACK : PRECHARGE;
            default: ;
        endcase

        // standby ahead of a retune, so a write in standby waits for the wake
        if (running && asleep)
            next = SLEEP_ENTER;
        else if (running && retune_pending)
            next = PRECHARGE;
    end

    assign restart_timer = next != state || state == PRECHARGE && retune_pending;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= RESET;
            timer <= '0;
            awake_track <= 1'b0;
            lms_fail <= 1'b0;
            band_fail <= 1'b0;
            retune_taken <= 1'b0;
        end else begin
            state <= next;
            timer <= restart_timer ? '0 : timer + 12'd1;
            retune_taken <= next == PRECHARGE;
            if (next == SLEEP_ENTER && state != SLEEP_ENTER)
                awake_track <= state == TRACK;
            if (next == PRECHARGE) begin
                lms_fail <= 1'b0;
                band_fail <= 1'b0;
            end
            if (state == SEARCH && next == FAIL)
                band_fail <= 1'b1;
            if (state == LMS && next == TRACK && lms_wanted && !lms_converged)
                lms_fail <= 1'b1;
        end

    // enables, registered from the next state so that each changes on a clk_ref edge
    logic closed_next;

    assign closed_next = next == CLOSE || next == OFFSET || next == LMS || next == TRACK;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ring_en <= 1'b0;
            osc_en <= 1'b0;
            div_en <= 1'b0;
            dtc_run <= 1'b0;
            ref_run <= 1'b1;
            pump_en <= 1'b0;
            pfd_en <= 1'b0;
            vctrl_pre <= 1'b0;
            vctrl_dis <= 1'b1;
            search_run <= 1'b0;
            lock_enable <= 1'b0;
        end else begin
            ring_en <= next != RESET;
            vctrl_dis <= next == RESET || next == RING;
            vctrl_pre <= next == PRECHARGE || next == SEARCH || next == FAIL;
            osc_en <= next != RESET && next != RING && next != SLEEP;
            div_en <= next != RESET && next != RING && next != SLEEP && next != WAKE_RING;
            dtc_run <= next != RESET && next != RING && next != SLEEP && next != WAKE_RING
                       && next != SLEEP_ENTER;
            ref_run <= next != SLEEP && next != WAKE_RING && next != WAKE_CLOCK;
            pump_en <= closed_next || next == SLEEP_ENTER;
            pfd_en <= closed_next && pump_en;
            search_run <= next == SEARCH;
            lock_enable <= closed_next;
        end

    // the gain is rescaled to the new channel once LMS has stopped and its
    // value has crossed into clk_ref
    assign rescale_gain = state == PRECHARGE && timer == 12'd8;

    // calibration controls, level signals that cross into clk_dtc
    assign offset_search = state == OFFSET;
    assign offset_run = offset_enable && (state == LMS || state == TRACK);
    assign lms_run = lms_enable && !lms_fail && (state == LMS || state == TRACK);
    assign lms_coarse = state == LMS && timer < 12'(LMS_COARSE_CYCLES);

endmodule
