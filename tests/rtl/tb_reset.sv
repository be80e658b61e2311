// Controller reset testbench

`timescale 1ns / 1ps

module tb_reset;

    localparam int ROUNDS = 8;
    localparam int OUTPUT_BITS = 26;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       ckdiv2;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [7:0] reg_rdata;
    logic       en, hold, fup, fdn, locked, lol, cal_fail;
    logic [3:0] band;
    logic [4:0] icp;
    logic [1:0] div_sel;

    roavel_ctrl dut (.*);

    always #2 clk_ref = !clk_ref;

    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {reg_rdata, en, hold, fup, fdn, band, icp, div_sel, locked, lol, cal_fail};

    // Drive the inputs with random values, ckdiv2 faster than the reference
    bit randomise = 1'b0;
    int seed;

    always #0.3 begin
        if (randomise) begin
            ckdiv2 = 1'($urandom(seed));
        end
    end

    always @(negedge clk_ref) begin
        if (randomise) begin
            reg_addr = 4'($urandom(seed));
            reg_wdata = 8'($urandom(seed));
            reg_write = 1'($urandom(seed));
        end
    end

    int unknown;
    int total = 0;

    initial begin
        for (int round = 0; round < ROUNDS; round++) begin
            // Assert reset with every input unknown
            randomise = 1'b0;
            seed = 1000 + round;
            {ckdiv2, reg_addr, reg_wdata, reg_write} = 'x;
            rst_n = 1'b0;
            repeat (3) @(posedge clk_ref);

            // Release it with random inputs and give one reference cycle
            @(negedge clk_ref);
            randomise = 1'b1;
            rst_n = 1'b1;
            @(negedge clk_ref);
            #1;
            unknown = 0;
            for (int b = 0; b < OUTPUT_BITS; b++) begin
                if ($isunknown(outputs[b])) unknown++;
            end
            $display("round %0d: address %h, outputs %b, %0d unknown", round, reg_addr, outputs, unknown);
            total += unknown;
        end
        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
