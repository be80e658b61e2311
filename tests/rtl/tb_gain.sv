// Pump code rounding testbench

`timescale 1ns / 1ps

module tb_gain;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic [1:0]  rate;
    logic        restart = 1'b0;
    logic        sample;
    logic        sample_done = 1'b0;
    logic [11:0] sample_value = '0;
    logic        en, hold, fup, fdn, locked, lol, cal_fail;
    logic [3:0]  band;
    logic [4:0]  icp;
    logic [2:0]  state;
    logic [7:0]  search_count, lock_difference;
    logic [11:0] up_count, down_count;

    // Sequencer alone with the band override on and short gain counts
    roavel_sequencer #(
        .COUNT_WIDTH      (12),
        .BIAS_CYCLES      (2),
        .GAIN_WAIT_CYCLES (2),
        .GAIN_COUNT_CYCLES(4),
        .SETTLE_CYCLES    (4)
    ) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .rate(rate), .relock_enable(1'b0), .restart(restart),
        .band_override_enable(1'b1), .band_override(4'd7),
        .code_override_enable(1'b0), .code_override(5'd0),
        .sample(sample), .sample_done(sample_done), .sample_valid(1'b1), .sample_value(sample_value),
        .en(en), .hold(hold), .fup(fup), .fdn(fdn), .band(band), .icp(icp),
        .state_code(state), .locked(locked), .lol(lol), .cal_fail(cal_fail),
        .search_count(search_count), .up_count(up_count), .down_count(down_count),
        .lock_difference(lock_difference)
    );

    always #2 clk_ref = !clk_ref;

    // Answer each sample two cycles later, opening windows at zero
    int window_end;
    bit opening = 1'b1;

    always @(posedge clk_ref) begin
        if (sample) begin
            repeat (2) @(posedge clk_ref);
            #0.1;
            sample_value = opening ? 12'd0 : 12'(window_end);
            sample_done = 1'b1;
            @(posedge clk_ref);
            #0.1;
            sample_done = 1'b0;
            opening = !opening;
        end
    end

    function automatic int expected_code(input int n, input int difference);
        int code;
        code = $rtoi(34.0 * n / difference + 0.5);
        if (code < 1) code = 1;
        if (code > 31) code = 31;
        return code;
    endfunction

    int failures = 0;
    int checked = 0;
    int up, down, n;

    initial begin
        rst_n = 1'b0;
        rate = 2'd1;
        #10 rst_n = 1'b1;
        for (int r = 0; r < 3; r++) begin
            rate = 2'(r);
            n = r == 0 ? 14 : r == 1 ? 16 : 18;
            $display("N = %0d", n);
            for (int difference = -2; difference <= 1200; difference++) begin
                up = 32 * n + 1300;
                down = up - difference;

                // Restart, then give the forced-up and forced-down counts
                @(negedge clk_ref);
                restart = 1'b1;
                opening = 1'b1;
                @(negedge clk_ref);
                restart = 1'b0;
                window_end = up;
                wait (state == 3'd3);
                window_end = down;
                wait (state == 3'd5 || state == 3'd7);
                @(negedge clk_ref);
                checked++;
                if (difference <= 0) begin
                    if (!cal_fail) begin
                        failures++;
                        $display("  FAIL  D = %0d without cal_fail", difference);
                    end
                end else if (cal_fail || icp != 5'(expected_code(n, difference))) begin
                    failures++;
                    $display("  FAIL  D = %0d gave code %0d, expected %0d", difference, icp,
                             expected_code(n, difference));
                end
            end
        end
        $display("%0d differences checked", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
