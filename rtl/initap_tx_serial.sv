module initap_tx_serial (
    input  logic        clk_half,
    input  logic        rst_n,
    input  logic        word_toggle,
    input  logic [15:0] msb_word,
    input  logic [15:0] lsb_word,
    output logic [7:0]  tx_msb,
    output logic [7:0]  tx_lsb
);

    logic       toggle_seen;
    logic [7:0] msb_hold;
    logic [7:0] lsb_hold;
    logic       second_half;

    // toggle differs from its sample mid-word
    assign second_half = word_toggle ^ toggle_seen;

    always_ff @(posedge clk_half or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            msb_hold    <= '0;
            lsb_hold    <= '0;
            tx_msb      <= '0;
            tx_lsb      <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (second_half) begin
                tx_msb <= msb_hold;
                tx_lsb <= lsb_hold;
            end else begin
                tx_msb   <= msb_word[7:0];
                tx_lsb   <= lsb_word[7:0];
                msb_hold <= msb_word[15:8];
                lsb_hold <= lsb_word[15:8];
            end
        end
    end

endmodule
