// Counter snapshot handshake

module roavel_count_sampler #(
    parameter int TIMEOUT_CYCLES = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        sample,
    output logic        request,
    input  logic        acknowledge,
    input  logic [11:0] snapshot,
    input  logic [1:0]  snapshot_carry,
    output logic        done,
    output logic        valid,
    output logic [11:0] value
);

    localparam int TIMER_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

    logic                   acknowledge_sync;
    logic [11:0]            stages;
    logic [1:0]             carry;
    logic                   pending;
    logic                   busy;
    logic                   stale;
    logic [TIMER_WIDTH-1:0] timer;

    roavel_sync u_acknowledge (
        .clk  (clk_ref),
        .rst_n(rst_n),
        .d    (acknowledge),
        .q    (acknowledge_sync)
    );

    assign pending = request != acknowledge_sync;

    // Bound the wait so that a stopped ring reads as a failed count
    assign done = busy && (!pending || timer == TIMER_WIDTH'(TIMEOUT_CYCLES));
    assign valid = !pending && !stale;

    // Capture the snapshot every cycle
    // It is used only once the acknowledge has passed both synchroniser flops, by which
    // time the snapshot has been stable for at least one reference cycle.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stages <= '0;
            carry <= '0;
        end else begin
            stages <= snapshot;
            carry <= snapshot_carry;
        end
    end

    // Add the carries still on their way between counter stages
    assign value = stages + {3'd0, carry[1], 3'd0, carry[0], 4'd0};

    // Issue requests and time them out
    // A request left unanswered by an earlier timeout is not toggled again, because a
    // second toggle would cancel the first. The answer to it is stale and marked invalid.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            request <= 1'b0;
            busy <= 1'b0;
            stale <= 1'b0;
            timer <= '0;
        end else if (sample) begin
            if (!pending) begin
                request <= !request;
            end
            busy <= 1'b1;
            stale <= pending;
            timer <= '0;
        end else if (done) begin
            busy <= 1'b0;
        end else if (busy) begin
            timer <= timer + 1'b1;
        end
    end

endmodule
