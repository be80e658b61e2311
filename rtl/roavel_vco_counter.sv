// VCO counter in the ckdiv2 domain

module roavel_vco_counter (
    input  logic        ckdiv2,
    input  logic        rst_n,
    input  logic        request,
    output logic        acknowledge,
    output logic [11:0] snapshot,
    output logic [1:0]  snapshot_carry
);

    logic        domain_rst_n;
    logic        request_sync;
    logic [11:0] count;
    logic [1:0]  carry;

    // Hold the domain in reset until a clean release
    roavel_reset_sync u_reset (
        .clk       (ckdiv2),
        .rst_n     (rst_n),
        .rst_sync_n(domain_rst_n)
    );

    roavel_sync u_request (
        .clk  (ckdiv2),
        .rst_n(domain_rst_n),
        .d    (request),
        .q    (request_sync)
    );

    // Count freely in three 4-bit stages with registered carries
    // A carry reaches the next stage one cycle late, so the count is count + 16 carry[0]
    // + 256 carry[1]. The sum is formed in the reference domain to keep the adder off
    // this clock. The counter never stops or clears, so consecutive snapshots bound
    // gapless windows.
    always_ff @(posedge ckdiv2 or negedge domain_rst_n) begin
        if (!domain_rst_n) begin
            count <= '0;
            carry <= '0;
        end else begin
            count[3:0] <= count[3:0] + 1'b1;
            carry[0] <= count[3:0] == 4'hf;
            if (carry[0]) begin
                count[7:4] <= count[7:4] + 1'b1;
            end
            carry[1] <= carry[0] && count[7:4] == 4'hf;
            if (carry[1]) begin
                count[11:8] <= count[11:8] + 1'b1;
            end
        end
    end

    // Take a snapshot on each request toggle
    always_ff @(posedge ckdiv2 or negedge domain_rst_n) begin
        if (!domain_rst_n) begin
            snapshot <= '0;
            snapshot_carry <= '0;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            snapshot <= count;
            snapshot_carry <= carry;
            acknowledge <= request_sync;
        end
    end

endmodule
