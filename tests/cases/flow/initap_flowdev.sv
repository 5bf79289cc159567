// Development top of the flow bench: one pin's serial stages, PRBS generator and checker from rtl/,
// with the byte's clock, reset and half-rate port names, so that the flow runs in minutes.
module initap_flowdev (
    input  logic        clk_word,
    input  logic        clk_half,
    input  logic        rst_n,
    input  logic        load,
    input  logic [1:0]  order,
    input  logic        enable,
    output logic [7:0]  tx_msb,
    output logic [7:0]  tx_lsb,
    input  logic [7:0]  rx_h,
    input  logic [7:0]  rx_m,
    input  logic [7:0]  rx_l,
    input  logic [7:0]  rx_mon,
    output logic [31:0] error_count,
    output logic        lock
);

    logic                rst_word_n;
    logic                rst_half_n;
    logic                toggle;
    logic [31:0]         bits;
    logic [3:0][15:0]    halves;
    logic [3:0][15:0]    raw;

    initap_reset_sync sync_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    initap_reset_sync sync_half (.clk(clk_half), .rst_n(rst_n), .rst_sync_n(rst_half_n));

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            toggle <= 1'b0;
            raw    <= '0;
        end else begin
            toggle <= ~toggle;
            raw    <= halves;
        end
    end

    initap_prbs_gen gen (.clk(clk_word), .rst_n(rst_word_n), .load(load), .order(order), .bits(bits));

    initap_tx_serial serial (.clk_half(clk_half), .rst_n(rst_half_n), .word_toggle(toggle),
        .msb_word(bits[15:0]), .lsb_word(bits[31:16]), .tx_msb(tx_msb), .tx_lsb(tx_lsb));

    initap_rx_deserial #(.LINES(4)) deserial (.clk_half(clk_half), .rst_half_n(rst_half_n),
        .rx({rx_mon, rx_l, rx_m, rx_h}), .halves(halves));

    initap_checker check (.clk(clk_word), .rst_n(rst_word_n), .enable(enable),
        .received({raw[0] ^ raw[2], raw[1] ^ raw[3]}), .expected(bits), .error_count(error_count),
        .lock(lock));

endmodule
