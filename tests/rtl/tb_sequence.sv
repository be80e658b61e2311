// Controller sequence testbench

`timescale 1ns / 1fs

module tb_sequence;

    localparam real REF_PERIOD_NS = 4.0;
    localparam real BIAS_START_NS = 80.0;
    localparam int SETTLE_CYCLES = 250;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       ckdiv2 = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       en, hold, fup, fdn, locked, lol, cal_fail;
    logic [3:0] band;
    logic [4:0] icp;
    logic [1:0] div_sel;

`ifdef GATE_LEVEL
    roavel_ctrl dut (.*);
`else
    roavel_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (.*);
`endif

    always #(REF_PERIOD_NS / 2) clk_ref = !clk_ref;

    // Behavioural VCO
    // Band table at the preset, a fixed shift while the pump is forced, and an ideal
    // closed loop that holds the VCO at N times the reference with a chosen offset.
    real    band_hz [16];
    real    force_hz = 151e6;
    real    closed_offset = 0.0;
    bit     ring_stopped = 1'b0;
    real    en_rise_ns = 0.0;
    real    vco_hz;

    function automatic int divide_ratio();
        case (div_sel)
            2'd0: return 14;
            2'd2: return 18;
            default: return 16;
        endcase
    endfunction

    always @(posedge en) en_rise_ns = $realtime;

    initial begin
        forever begin
            if (ring_stopped || !en || $realtime - en_rise_ns < BIAS_START_NS) begin
                ckdiv2 = 1'b0;
                #0.1;
            end else begin
                if (hold) begin
                    vco_hz = band_hz[band] + (fup ? force_hz : 0.0) - (fdn ? force_hz : 0.0);
                end else begin
                    vco_hz = divide_ratio() * 250e6 * (1.0 + closed_offset);
                end
                if (!(vco_hz > 1e8 && vco_hz < 1e10)) begin
                    $fatal(1, "VCO frequency %g Hz with band %b", vco_hz, band);
                end
                #(1e9 / vco_hz) ckdiv2 = !ckdiv2;
            end
        end
    end

    // Event monitors
    real    reset_release_ns;
    real    first_request_ns;
    real    locked_rise_ns;
    real    hold_fall_ns;
    int     locked_rises;
    int     bias_entries;

    real    controls_change_ns;
    real    settle_shortest_ns;

    always @(band, fup, fdn, hold) controls_change_ns = $realtime;

`ifndef GATE_LEVEL
    // Time from the last change of the VCO controls to each snapshot request
    always @(dut.u_sampler.request) begin
        if (rst_n) begin
            if (first_request_ns < 0.0) first_request_ns = $realtime;
            if (hold && $realtime - controls_change_ns < settle_shortest_ns) begin
                settle_shortest_ns = $realtime - controls_change_ns;
            end
        end
    end
`endif
    always @(posedge locked) begin
        locked_rises++;
        if (locked_rise_ns < 0.0) locked_rise_ns = $realtime;
    end
    always @(negedge hold) begin
        if (rst_n) hold_fall_ns = $realtime;
    end
    always @(posedge hold) begin
        if (rst_n) bias_entries++;
    end

    // Checks
    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            $display("  pass  %s", what);
        end else begin
            $display("  FAIL  %s", what);
            failures++;
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    logic [7:0] registers [16];

    // Read every register through reg_addr and reg_rdata
    task automatic read_registers();
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #0.01;
            registers[a] = reg_rdata;
        end
    endtask

    // Start a case from reset with a linear band table
    task automatic start_case(input string name, input real band0_hz, input real step_hz,
                              input logic [1:0] rate, input real offset);
        $display("case %s", name);
        for (int b = 0; b < 16; b++) band_hz[b] = band0_hz + b * step_hz;
        closed_offset = offset;
        ring_stopped = 1'b0;
        rst_n = 1'b0;
        reg_write = 1'b0;
        first_request_ns = -1.0;
        settle_shortest_ns = 1e9;
        locked_rise_ns = -1.0;
        hold_fall_ns = -1.0;
        locked_rises = 0;
        bias_entries = 0;
        #20;
        @(negedge clk_ref);
        rst_n = 1'b1;
        reset_release_ns = $realtime;
        if (rate != 2'd1) write_register(4'h0, {6'd0, rate});
    endtask

    function automatic bit near(input int value, input int expected, input int tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    function automatic int expected_count(input real hz, input int cycles);
        return $rtoi(hz / 2.0 * cycles * REF_PERIOD_NS * 1e-9);
    endfunction

    function automatic int count_register(input int low_address);
        return {registers[low_address + 1], registers[low_address]};
    endfunction

    // Cases
    int up, down, code_expected;
    real lock_us;
    real shifts [4] = '{40e6, 600e6, 1.2e9, 3.0e9};
    int codes [4] = '{31, 4, 2, 1};

    initial begin
        #1;

        // Nominal lock at 16 Gb/s, found band 7 and its nearer neighbour 8
        // The bands are 6 counts apart so that the nearer band is clear despite the count's
        // own quantisation of one count.
        start_case("nominal lock, N = 16", 2.46e9, 0.2e9, 2'd1, 0.0);
        #(REF_PERIOD_NS * 40);
        check(en && hold && !fup && !fdn, "bias step drives en and hold");
        check(div_sel == 2'b01, "divider select 8 at reset");
        #4000;
        read_registers();
        check(band == 4'd8, $sformatf("band search keeps the nearer band (band %0d)", band));
        check(near(registers['h7], expected_count(4.06e9, 16), 1),
              $sformatf("search count of the kept band (%0d)", registers['h7]));
        up = count_register(4'h8);
        down = count_register(4'ha);
        check(near(up, expected_count(4.06e9 + 151e6, 64), 1),
              $sformatf("forced-up count (%0d)", up));
        check(near(down, expected_count(4.06e9 - 151e6, 64), 1),
              $sformatf("forced-down count (%0d)", down));
        code_expected = $rtoi(34.0 * 16 / (up - down) + 0.5);
        check(icp == 5'(code_expected), $sformatf("pump code %0d from D = %0d", icp, up - down));
`ifndef GATE_LEVEL
        check(first_request_ns - reset_release_ns >= 64 * REF_PERIOD_NS,
              $sformatf("first count %0.0f ns after reset", first_request_ns - reset_release_ns));
        check(settle_shortest_ns >= 2 * REF_PERIOD_NS,
              $sformatf("every calibration snapshot at least %0.0f ns after a control change",
                        settle_shortest_ns));
`endif
        check(locked && !lol && !cal_fail, "locked, no lol, no cal_fail");
        check(locked_rise_ns - hold_fall_ns >= SETTLE_CYCLES * REF_PERIOD_NS,
              $sformatf("locked %0.0f ns after hold fell", locked_rise_ns - hold_fall_ns));
        lock_us = (locked_rise_ns - reset_release_ns) / 1000.0;
        check(lock_us < 3.0, $sformatf("locked %0.3f us after reset", lock_us));
        check(registers['h4] == 8'b0001_0110, "status reads lock state and locked");
        check(registers['h5] == 8'd8 && registers['h6] == 8'(icp),
              "band and code registers");
        check(near(int'($signed(registers['hc])), 0, 1), "accumulated difference near zero");
        check(locked_rises == 1, "locked rose once");

        // Rate change restarts the sequence at 14 Gb/s
        write_register(4'h0, 8'h00);
        #(REF_PERIOD_NS * 2);
        check(div_sel == 2'b00 && hold && !locked, "rate write selects divide 7 and restarts");
        #3000;
        check(band == 4'd5 && locked && !lol, $sformatf("locked at N = 14 in band %0d", band));

        // VCO held 0.7 % off at 16 Gb/s
        start_case("VCO 0.7 % high, N = 16", 3.24e9, 0.1e9, 2'd1, 0.007);
        #5000;
        check(lol && !locked && locked_rises == 0, "lol asserted, locked never");
        start_case("VCO 0.7 % low, N = 16", 3.24e9, 0.1e9, 2'd1, -0.007);
        #5000;
        check(lol && !locked && locked_rises == 0, "lol asserted, locked never");

        // A smaller error also sets lol, a few windows later
        start_case("VCO 0.3 % high, N = 16", 2.46e9, 0.2e9, 2'd1, 0.003);
        #4000;
        check(lol && !locked, $sformatf("lol asserted, locked low (locked rose %0d times)", locked_rises));

        // Relock after loss of lock
        start_case("relock, N = 16", 3.24e9, 0.1e9, 2'd1, -0.007);
        write_register(4'h1, 8'h01);
        #3000;
        check(bias_entries >= 1, $sformatf("relock restarted from bias (%0d times)", bias_entries));
        closed_offset = 0.0;
        #3500;
        check(locked && !lol, "locked after relock with the VCO on target");

        // Reach at 18 Gb/s: band 15 forced up about one count above and below the target
        start_case("top reach inside, N = 18", 2.859e9, 0.1e9, 2'd2, 0.0);
        #4000;
        read_registers();
        check(band == 4'd15 && !cal_fail && locked,
              $sformatf("band 15 locks (band %0d, up count %0d)", band, count_register('h8)));
        start_case("top reach outside, N = 18", 2.839e9, 0.1e9, 2'd2, 0.0);
        #4000;
        read_registers();
        check(cal_fail && hold && !locked && locked_rises == 0,
              $sformatf("cal_fail, hold high, locked never (up count %0d)", count_register('h8)));
        check(registers['h4] == 8'b0100_0111, "status reads fail state and cal_fail");

        // Restart after a failure
        for (int b = 0; b < 16; b++) band_hz[b] = 2.95e9 + b * 0.1e9;
        write_register(4'h1, 8'h02);
        #(REF_PERIOD_NS * 2);
        check(!cal_fail && hold, "restart clears cal_fail");
        #3000;
        check(locked && !cal_fail, "locked after restart");

        // Reach at 14 Gb/s: band 0 forced down about one count below and above the target
        start_case("bottom reach inside, N = 14", 3.641e9, 0.1e9, 2'd0, 0.0);
        #4000;
        read_registers();
        check(band == 4'd0 && !cal_fail && locked,
              $sformatf("band 0 locks (band %0d, down count %0d)", band, count_register('ha)));
        start_case("bottom reach outside, N = 14", 3.661e9, 0.1e9, 2'd0, 0.0);
        #4000;
        read_registers();
        check(cal_fail && hold && !locked,
              $sformatf("cal_fail, hold high, locked never (down count %0d)", count_register('ha)));

        // Pump code over the forced shift, and a difference that is not positive
        foreach (shifts[i]) begin
            start_case($sformatf("gain code, forced shift %0.0f MHz", shifts[i] / 1e6),
                       2.46e9, 0.2e9, 2'd1, 0.0);
            force_hz = shifts[i];
            #2000;
            read_registers();
            up = count_register('h8);
            down = count_register('ha);
            code_expected = $rtoi(34.0 * 16 / (up - down) + 0.5);
            if (code_expected > 31) code_expected = 31;
            check(icp == 5'(code_expected) && icp == codes[i] && !hold,
                  $sformatf("code %0d from D = %0d", icp, up - down));
        end
        start_case("gain difference negative", 2.46e9, 0.2e9, 2'd1, 0.0);
        force_hz = -50e6;
        #2000;
        check(cal_fail && hold, "cal_fail when the forced-up count is below the forced-down count");
        force_hz = 151e6;

        // Stopped ring
        start_case("stopped ring", 3.24e9, 0.1e9, 2'd1, 0.0);
        ring_stopped = 1'b1;
        #2000;
        check(cal_fail && hold && !locked, "counts time out and calibration fails");

        // Overrides skip their steps
        start_case("band and code override", 3.24e9, 0.1e9, 2'd1, 0.0);
        write_register(4'h2, 8'h85);
        write_register(4'h3, 8'h94);
        #(REF_PERIOD_NS * 140);
        check(band == 4'd5 && icp == 5'd20 && !hold, "override values driven, loop closed");
`ifndef GATE_LEVEL
        check(first_request_ns < 0.0, "no calibration count taken");
`endif

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
