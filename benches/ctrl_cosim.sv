`timescale 1ps/1ps

module lindrel_ctrl_cosim #(
    parameter logic [4:0]  N_INT = 5'd27,
    parameter logic [23:0] FRAC = 24'd2254438,
    parameter logic [11:0] GAIN = 12'd2408,
    parameter logic [7:0]  TRIM = 8'd128,
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  SCALE = 2'd1,
    parameter logic [23:0] RESIDUE = 24'd0,
    parameter logic        TRACKING = 1'b1,
    parameter longint      PFD_RELEASE = 64'd0
) (
    input  logic [5:0]  din,
    output logic [31:0] dout
);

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
    logic        released = 1'b0;
    integer      state_file;

    // one vector each way keeps the node order, because vlnggen reorders
    // separate ports; d_cosim gives the first node of a list the msb
    // the register bus stays idle in the loop runs
    lindrel_ctrl ctrl (
        .clk_ref(din[5]),
        .clk_dtc(din[4]),
        .early(din[3]),
        .window(din[2]),
        .rst_n(din[1]),
        .standby(din[0]),
        .reg_addr(4'd2),
        .reg_wdata(32'd0),
        .reg_we(1'b0),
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

`include "ctrl_preset.svh"

    // the bench holds the pfd in reset until just before the first reference edge, so that
    // flip-flops leaving the operating point set cannot pump vctrl before the step
    initial begin
        #(PFD_RELEASE);
        released = 1'b1;
    end

    // state after each clk_dtc edge, read by the loop script to start the ten-cycle run
    initial state_file = $fopen("ctrl_state.txt", "w");

    always @(posedge din[4]) begin
        #2;
        $fdisplay(state_file, "%0t %0d %0d %0d %0d %0d %0d", $time, ctrl.accumulator.residue,
                  ctrl.lms.gain, trim, dtc_code, p, lock);
        $fflush(state_file);
    end

    // complements where a line enters its block through a kit inverter; pfd_en, vctrl_pre and
    // vctrl_dis go through kit buffers instead, because every line reads low at the operating
    // point, before the logic drives it, and these three must start low; the pump starts enabled
    // because its operating point does not converge in standby; osc_en and div_en have no analog
    // input yet
    assign dout = {~p, ~dtc_code, ~trim, ~band, ~scale, ~ring_en, ~pump_en, pfd_en && released,
                   vctrl_pre, vctrl_dis, ~lock};

endmodule
