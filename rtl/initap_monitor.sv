module initap_monitor #(
    parameter bit ALIGN = 1'b1
) (
    input  logic        clk_half,
    input  logic        rst_half_n,
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic [7:0]  rx,
    input  logic [3:0]  rotation,
    output logic [15:0] word
);

    logic [15:0] halves;
    logic [15:0] raw;
    logic [15:0] aligned;

    // the monitor of the pin a unit serves: its words as they came, or rotated as the pin's own
    initap_rx_deserial #(
        .LINES(1)
    ) deserial (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .rx(rx),
        .halves(halves)
    );

    initap_aligner #(
        .LINES(1)
    ) aligner (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .rotation(rotation),
        .halves(halves),
        .raw_first(raw),
        .aligned(aligned)
    );

    assign word = ALIGN ? aligned : raw;

endmodule
