`timescale 1ns/1ps

module band_search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic [8:0] count;
    logic       open;
    logic [3:0] band;
    logic [1:0] scale;
    logic       done;
    logic       fail;

    int table_counts [16];

    band_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .run(run),
        .override_enable(1'b0),
        .override_band(4'd0),
        .count(count),
        .open(open),
        .band(band),
        .scale(scale),
        .done(done),
        .fail(fail)
    );

    // each band counts a fixed number of edges a window
    assign count = 9'(table_counts[band]);

    always #7.8125 clk = !clk;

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

    // the rule in real numbers: nearer centre on two-window sums, reach of half a
    // step, and the scale from the gain estimate at the predicted lock point
    task automatic search(input int first, input int step, input string name,
                          input int band_wanted, input bit fail_wanted);
        real step4;
        real offset;
        real gain;
        int  chosen_count;
        int  scale_wanted;
        for (int b = 0; b < 16; b++)
            table_counts[b] = first + step * b;
        @(negedge clk) run = 1'b1;
        wait (done);
        @(negedge clk);
        step4 = table_counts[8] > 128 ? table_counts[8] - table_counts[4] : table_counts[12] - table_counts[8];
        chosen_count = table_counts[band];
        offset = 128.0 - chosen_count;
        gain = (step4 + 1.25 * offset) / 27.5;
        scale_wanted = gain > 1.2394 ? 0 : gain > 0.9587 ? 1 : gain > 0.7813 ? 2 : 3;
        $display("      %s: band %0d, fail %0b, scale %0d (rule %0d), gain estimate %.3f", name, band, fail,
                 scale, scale_wanted, gain);
        check(band == band_wanted && fail == fail_wanted && scale == scale_wanted, name);
        run = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // nearer centre in both orders, and a tie kept low
        search(100, 6, "target 4 counts above band 4, 2 below band 5", 5, 1'b0);
        search(102, 6, "target 2 counts above band 4, 4 below band 5", 4, 1'b0);
        search(101, 6, "tie between bands 4 and 5", 4, 1'b0);

        // reach past the end bands, half a step being 3 counts
        search(160, 6, "target 32 counts below band 0", 0, 1'b1);
        search(130, 6, "target 2 counts below band 0", 0, 1'b0);
        search(20, 6, "target 18 counts above band 15", 15, 1'b1);
        search(36, 6, "target 2 counts above band 15", 15, 1'b0);

        // each pump scale, the gain estimate moving with the band step
        search(78, 10, "band step of 10 counts", 5, 1'b0);
        search(93, 7, "band step of 7 counts", 5, 1'b0);
        search(104, 6, "band step of 6 counts", 4, 1'b0);
        search(108, 4, "band step of 4 counts", 5, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
