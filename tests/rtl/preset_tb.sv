`timescale 1ps/1ps

module preset_wrapper #(
    parameter logic [4:0]  N_INT = 5'd27,
    parameter logic [23:0] FRAC = 24'd2254438,
    parameter logic [11:0] GAIN = 12'd2408,
    parameter logic [7:0]  TRIM = 8'd128,
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  SCALE = 2'd1,
    parameter logic [23:0] RESIDUE = 24'd0,
    parameter logic        TRACKING = 1'b0
) (
    input  logic        clk_ref,
    input  logic        clk_dtc,
    input  logic        window,
    output logic [31:0] reg_rdata,
    output logic        lock,
    output logic [3:0]  p,
    output logic [7:0]  dtc_code,
    output logic [7:0]  trim,
    output logic [3:0]  band,
    output logic [1:0]  scale,
    output logic [6:0]  enables
);

    lindrel_ctrl ctrl (
        .clk_ref(clk_ref),
        .clk_dtc(clk_dtc),
        .rst_n(1'b1),
        .standby(1'b0),
        .early(1'b0),
        .window(window),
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
        .ring_en(enables[6]),
        .osc_en(enables[5]),
        .div_en(enables[4]),
        .pump_en(enables[3]),
        .pfd_en(enables[2]),
        .vctrl_pre(enables[1]),
        .vctrl_dis(enables[0])
    );

`include "ctrl_preset.svh"

endmodule

module preset_tb;

    localparam logic [23:0] FRAC = 24'd8912896;
    localparam logic [23:0] RESIDUE = 24'd12345678;
    localparam logic [11:0] GAIN = 12'd2333;

    logic clk_ref = 1'b0;
    logic clk_dtc = 1'b0;
    logic window = 1'b1;

    logic [31:0] rdata [2];
    logic        lock [2];
    logic [3:0]  p [2];
    logic [7:0]  code [2];
    logic [7:0]  trim [2];
    logic [3:0]  band [2];
    logic [1:0]  scale [2];
    logic [6:0]  enables [2];

    preset_wrapper #(.N_INT(5'd26), .FRAC(FRAC), .GAIN(GAIN), .TRIM(8'd97), .BAND(4'd11), .SCALE(2'd2),
                     .RESIDUE(RESIDUE), .TRACKING(1'b0)) held (
        clk_ref, clk_dtc, window, rdata[0], lock[0], p[0], code[0], trim[0], band[0], scale[0], enables[0]);

    preset_wrapper #(.N_INT(5'd26), .FRAC(FRAC), .GAIN(GAIN), .TRIM(8'd97), .BAND(4'd11), .SCALE(2'd2),
                     .RESIDUE(RESIDUE), .TRACKING(1'b1)) tracking (
        clk_ref, clk_dtc, window, rdata[1], lock[1], p[1], code[1], trim[1], band[1], scale[1], enables[1]);

    always #7812 clk_ref = !clk_ref;

    initial begin
        #3000;
        forever begin
            #7800 clk_dtc = 1'b1;
            #7800 clk_dtc = 1'b0;
        end
    end

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    // the code the running path forms from a residue
    function automatic logic [7:0] code_of(input logic [23:0] residue);
        logic [27:0] product;
        product = residue[23:12] * GAIN + 28'd32768;
        return product[27:24] != '0 ? 8'd255 : product[23:16];
    endfunction

    initial begin
        logic [23:0] residue;
        bit          path_ok;

        @(posedge clk_dtc);
        #2;
        for (int k = 0; k < 2; k++) begin
            $display("      tracking %0d: state %0d lock %0b p %0d code %0d trim %0d band %0d scale %0d enables %b gain %0d",
                     k, rdata[k][7:4], lock[k], p[k], code[k], trim[k], band[k], scale[k], enables[k],
                     k == 0 ? held.ctrl.gain : tracking.ctrl.gain);
            check(rdata[k][7:4] == 4'd7 && lock[k] == k && trim[k] == 8'd97 && band[k] == 4'd11
                  && scale[k] == 2'd2 && enables[k] == 7'b1111100 && code[k] == code_of(RESIDUE - FRAC),
                  $sformatf("preset state, tracking %0d", k));
        end
        check(held.ctrl.gain == GAIN && tracking.ctrl.gain == GAIN, "preset gain");

        // the path continues from the preset residue on both
        residue = RESIDUE;
        path_ok = 1'b1;
        for (int edge_index = 0; edge_index < 40; edge_index++) begin
            @(posedge clk_dtc);
            #2;
            if (code[0] != code_of(residue) || held.ctrl.residue != residue + FRAC)
                path_ok = 1'b0;
            residue = residue + FRAC;
        end
        check(path_ok, "fractional path continues from the preset residue");

        repeat (80) @(posedge clk_ref);
        check(lock[1] && !lock[0] && held.ctrl.gain == GAIN && held.ctrl.trim == 8'd97,
              "lock held when tracking, calibration frozen when not");
        repeat (60) @(posedge clk_ref);
        check(lock[0], "lock counted from zero when not tracking");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "preset test failed");
        $finish;
    end

endmodule
