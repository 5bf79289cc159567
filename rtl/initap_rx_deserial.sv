module initap_rx_deserial #(
    parameter int LINES = 3
) (
    input  logic                    clk_half,
    input  logic                    rst_half_n,
    input  logic                    clk_word,
    input  logic                    rst_word_n,
    input  logic [LINES-1:0][7:0]   rx,
    output logic [LINES-1:0][15:0]  raw
);

    logic [LINES-1:0][7:0] newer;
    logic [LINES-1:0][7:0] older;

    // two half-words in time order
    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            newer <= '0;
            older <= '0;
        end else begin
            newer <= rx;
            older <= newer;
        end
    end

    // taken on the word edge, both launched on the mid-word edge
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            raw <= '0;
        end else begin
            for (int n = 0; n < LINES; n++) raw[n] <= {newer[n], older[n]};
        end
    end

endmodule
