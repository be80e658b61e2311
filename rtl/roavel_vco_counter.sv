// VCO counter in the ckdiv2 domain

module roavel_vco_counter #(
    parameter int WIDTH = 11
) (
    input  logic             ckdiv2,
    input  logic             rst_n,
    input  logic             request,
    output logic             acknowledge,
    output logic [WIDTH-1:0] snapshot
);

    logic             domain_rst_n;
    logic             request_sync;
    logic [WIDTH-1:0] count;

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

    // Count freely and take a snapshot on each request toggle
    // The counter never stops or clears, so consecutive snapshots bound gapless windows.
    always_ff @(posedge ckdiv2 or negedge domain_rst_n) begin
        if (!domain_rst_n) begin
            count <= '0;
            snapshot <= '0;
            acknowledge <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (request_sync != acknowledge) begin
                snapshot <= count;
                acknowledge <= request_sync;
            end
        end
    end

endmodule
