// Roavel PLL controller

module roavel_ctrl #(
    parameter int SETTLE_CYCLES = 250
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       ckdiv2,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       hold,
    output logic       fup,
    output logic       fdn,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [1:0] div_sel,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);

    localparam int COUNT_WIDTH = 12;

    logic [1:0]             rate;
    logic                   relock_enable;
    logic                   restart;
    logic                   band_override_enable;
    logic [3:0]             band_override;
    logic                   code_override_enable;
    logic [4:0]             code_override;

    logic [2:0]             state;
    logic [7:0]             search_count;
    logic [COUNT_WIDTH-1:0] up_count;
    logic [COUNT_WIDTH-1:0] down_count;
    logic [7:0]             lock_difference;

    logic                   sample;
    logic                   sample_done;
    logic                   sample_valid;
    logic [COUNT_WIDTH-1:0] sample_value;
    logic                   request;
    logic                   acknowledge;
    logic [COUNT_WIDTH-1:0] snapshot;
    logic [1:0]             snapshot_carry;

    // Registers
    roavel_regs #(
        .COUNT_WIDTH(COUNT_WIDTH)
    ) u_regs (
        .clk_ref             (clk_ref),
        .rst_n               (rst_n),
        .reg_addr            (reg_addr),
        .reg_wdata           (reg_wdata),
        .reg_write           (reg_write),
        .reg_rdata           (reg_rdata),
        .rate                (rate),
        .relock_enable       (relock_enable),
        .restart             (restart),
        .band_override_enable(band_override_enable),
        .band_override       (band_override),
        .code_override_enable(code_override_enable),
        .code_override       (code_override),
        .state               (state),
        .locked              (locked),
        .lol                 (lol),
        .cal_fail            (cal_fail),
        .band                (band),
        .icp                 (icp),
        .search_count        (search_count),
        .up_count            (up_count),
        .down_count          (down_count),
        .lock_difference     (lock_difference)
    );

    // Divider select follows the rate code
    assign div_sel = rate;

    // Sequencer
    roavel_sequencer #(
        .COUNT_WIDTH  (COUNT_WIDTH),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) u_sequencer (
        .clk_ref             (clk_ref),
        .rst_n               (rst_n),
        .rate                (rate),
        .relock_enable       (relock_enable),
        .restart             (restart),
        .band_override_enable(band_override_enable),
        .band_override       (band_override),
        .code_override_enable(code_override_enable),
        .code_override       (code_override),
        .sample              (sample),
        .sample_done         (sample_done),
        .sample_valid        (sample_valid),
        .sample_value        (sample_value),
        .en                  (en),
        .hold                (hold),
        .fup                 (fup),
        .fdn                 (fdn),
        .band                (band),
        .icp                 (icp),
        .state_code          (state),
        .locked              (locked),
        .lol                 (lol),
        .cal_fail            (cal_fail),
        .search_count        (search_count),
        .up_count            (up_count),
        .down_count          (down_count),
        .lock_difference     (lock_difference)
    );

    // Snapshot handshake across the domains
    roavel_count_sampler u_sampler (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .sample        (sample),
        .request       (request),
        .acknowledge   (acknowledge),
        .snapshot      (snapshot),
        .snapshot_carry(snapshot_carry),
        .done          (sample_done),
        .valid         (sample_valid),
        .value         (sample_value)
    );

    // Counter on ckdiv2
    roavel_vco_counter u_counter (
        .ckdiv2        (ckdiv2),
        .rst_n         (rst_n),
        .request       (request),
        .acknowledge   (acknowledge),
        .snapshot      (snapshot),
        .snapshot_carry(snapshot_carry)
    );

endmodule
