// Control and status registers

module roavel_regs #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   clk_ref,
    input  logic                   rst_n,
    input  logic [3:0]             reg_addr,
    input  logic [7:0]             reg_wdata,
    input  logic                   reg_write,
    output logic [7:0]             reg_rdata,

    output logic [1:0]             rate,
    output logic                   relock_enable,
    output logic                   restart,
    output logic                   band_override_enable,
    output logic [3:0]             band_override,
    output logic                   code_override_enable,
    output logic [4:0]             code_override,

    input  logic [2:0]             state,
    input  logic                   locked,
    input  logic                   lol,
    input  logic                   cal_fail,
    input  logic [3:0]             band,
    input  logic [4:0]             icp,
    input  logic [7:0]             search_count,
    input  logic [COUNT_WIDTH-1:0] up_count,
    input  logic [COUNT_WIDTH-1:0] down_count,
    input  logic [7:0]             lock_difference
);

    localparam logic [3:0] ADDR_RATE = 4'h0;
    localparam logic [3:0] ADDR_CONTROL = 4'h1;
    localparam logic [3:0] ADDR_BAND_OVERRIDE = 4'h2;
    localparam logic [3:0] ADDR_CODE_OVERRIDE = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_BAND = 4'h5;
    localparam logic [3:0] ADDR_CODE = 4'h6;
    localparam logic [3:0] ADDR_SEARCH_COUNT = 4'h7;
    localparam logic [3:0] ADDR_UP_COUNT_LOW = 4'h8;
    localparam logic [3:0] ADDR_UP_COUNT_HIGH = 4'h9;
    localparam logic [3:0] ADDR_DOWN_COUNT_LOW = 4'ha;
    localparam logic [3:0] ADDR_DOWN_COUNT_HIGH = 4'hb;
    localparam logic [3:0] ADDR_LOCK_DIFFERENCE = 4'hc;

    logic [15:0] up_wide;
    logic [15:0] down_wide;
    logic [7:0]  up_low, up_high, down_low, down_high;
    logic        unused_write_bits;

    assign up_wide = 16'(up_count);
    assign down_wide = 16'(down_count);
    assign {up_high, up_low} = up_wide;
    assign {down_high, down_low} = down_wide;
    assign unused_write_bits = ^reg_wdata[6:5];

    // Restart on a rate change or on the restart bit
    assign restart = reg_write
        && (reg_addr == ADDR_RATE && reg_wdata[1:0] != 2'd3
            || reg_addr == ADDR_CONTROL && reg_wdata[1]);

    // Write the configuration
    // Rate code 3 has no divider setting, so a write of it is ignored.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rate <= 2'd1;
            relock_enable <= 1'b0;
            band_override_enable <= 1'b0;
            band_override <= 4'd8;
            code_override_enable <= 1'b0;
            code_override <= 5'd14;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_RATE: begin
                    if (reg_wdata[1:0] != 2'd3) begin
                        rate <= reg_wdata[1:0];
                    end
                end
                ADDR_CONTROL: relock_enable <= reg_wdata[0];
                ADDR_BAND_OVERRIDE: begin
                    band_override_enable <= reg_wdata[7];
                    band_override <= reg_wdata[3:0];
                end
                ADDR_CODE_OVERRIDE: begin
                    code_override_enable <= reg_wdata[7];
                    code_override <= reg_wdata[4:0];
                end
                default: ;
            endcase
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            ADDR_RATE: reg_rdata = {6'd0, rate};
            ADDR_CONTROL: reg_rdata = {7'd0, relock_enable};
            ADDR_BAND_OVERRIDE: reg_rdata = {band_override_enable, 3'd0, band_override};
            ADDR_CODE_OVERRIDE: reg_rdata = {code_override_enable, 2'd0, code_override};
            ADDR_STATUS: reg_rdata = {1'b0, cal_fail, lol, locked, 1'b0, state};
            ADDR_BAND: reg_rdata = {4'd0, band};
            ADDR_CODE: reg_rdata = {3'd0, icp};
            ADDR_SEARCH_COUNT: reg_rdata = search_count;
            ADDR_UP_COUNT_LOW: reg_rdata = up_low;
            ADDR_UP_COUNT_HIGH: reg_rdata = up_high;
            ADDR_DOWN_COUNT_LOW: reg_rdata = down_low;
            ADDR_DOWN_COUNT_HIGH: reg_rdata = down_high;
            ADDR_LOCK_DIFFERENCE: reg_rdata = lock_difference;
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
