`timescale 1ps/1ps

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        clk_dtc = 1'b0;
    logic        rst_n;
    logic        standby = 1'b0;
    logic        early = 1'b0;
    logic        window = 1'b0;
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

    localparam int WIDTH = 66;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] ever_unknown = '0;
    int               samples = 0;
    bit               clocks_on = 1'b0;

    assign outputs = {reg_rdata, lock, p, dtc_code, trim, band, scale, ring_en, osc_en, div_en,
                      pump_en, pfd_en, vctrl_pre, vctrl_dis};

    // the divider runs only once released, as on the chip
    always #7812 if (clocks_on) clk_ref = !clk_ref;
    always #7700 if (clocks_on && div_en === 1'b1) clk_dtc = !clk_dtc; else clk_dtc = 1'b0;

    task automatic sample(input string where);
        logic [WIDTH-1:0] unknown;
        for (int k = 0; k < WIDTH; k++)
            unknown[k] = outputs[k] === 1'bx || outputs[k] === 1'bz;
        if (unknown != '0)
            $display("unknown outputs %b %s", unknown, where);
        ever_unknown |= unknown;
        samples++;
    endtask

    initial begin
        #0 rst_n = 1'b0;

        // before any clock edge, at every register address
        #1;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 sample("at power-up");
        end

        // clocks running in reset
        clocks_on = 1'b1;
        repeat (20) begin
            @(negedge clk_ref);
            sample("in reset with clocks");
        end

        // release and run through start-up
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk_ref);
            reg_addr = reg_addr + 4'd1;
            sample("after release");
        end

        // reset again while running, before the next clock edge
        #3000 rst_n = 1'b0;
        #1 sample("reset while running");
        repeat (20) begin
            @(negedge clk_ref);
            sample("in reset while running");
        end

        $display("%0d samples, unknown bits %b", samples, ever_unknown);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
