// logic bench top: clocks, and the byte's analog side packed for the model
`timescale 1ps / 1ps
module initap_tb;

    localparam int HALF_PS = 333;           // clk_half 1.5 GHz, one half period

    logic clk_half;
    logic clk_word;
    logic rst_n;

    // to and from the analog side
    logic [7:0][7:0]      tx_msb;
    logic [7:0][7:0]      tx_lsb;
    logic [7:0]           tx_hiz;
    logic [7:0]           mon_en;
    logic [7:0][3:0][4:0] trim_even;
    logic [7:0][3:0][4:0] trim_odd;
    logic [7:0][3:0][5:0] coarse_even;
    logic [7:0][3:0][5:0] coarse_odd;
    logic [7:0][4:0]      tap1;
    logic [7:0][4:0]      tap2;
    logic [7:0][2:0]      tap3;
    logic [7:0][2:0]      tap4;
    logic [255:0]         rx_all;
    logic [975:0]         analog_out;

    // data and the register bus
    logic [7:0][31:0]     data_word;
    logic [7:0][31:0]     rx_word;
    logic [7:0]           reg_addr;
    logic [31:0]          reg_wdata;
    logic                 reg_write;
    logic [31:0]          reg_rdata;

    // clk_word rises with every second clk_half rise
    initial begin
        clk_half = 1'b0;
        clk_word = 1'b0;
    end

    always begin
        #(HALF_PS) clk_half = 1'b1;
        clk_word = !clk_word;
        #(HALF_PS) clk_half = 1'b0;
    end

    assign analog_out = {tap4, tap3, tap2, tap1, coarse_odd, coarse_even, trim_odd, trim_even, mon_en, tx_hiz, tx_lsb, tx_msb};

    initap_byte byte_under_test (
        .clk_word     (clk_word),
        .clk_half     (clk_half),
        .rst_n        (rst_n),
        .tx_msb       (tx_msb),
        .tx_lsb       (tx_lsb),
        .tx_hiz       (tx_hiz),
        .mon_en       (mon_en),
        .trim_even    (trim_even),
        .trim_odd     (trim_odd),
        .coarse_even  (coarse_even),
        .coarse_odd   (coarse_odd),
        .tap1         (tap1),
        .tap2         (tap2),
        .tap3         (tap3),
        .tap4         (tap4),
        .rx_h         (rx_all[63:0]),
        .rx_m         (rx_all[127:64]),
        .rx_l         (rx_all[191:128]),
        .rx_mon       (rx_all[255:192]),
        .data_word    (data_word),
        .rx_word      (rx_word),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .reg_rdata    (reg_rdata)
    );

endmodule
