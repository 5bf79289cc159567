module initap_rx_deserial (
    input  logic        clk_half,
    input  logic        rst_half_n,
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic [7:0]  rx_h,
    input  logic [7:0]  rx_m,
    input  logic [7:0]  rx_l,
    input  logic [7:0]  rx_mon,
    output logic [15:0] raw_h,
    output logic [15:0] raw_m,
    output logic [15:0] raw_l,
    output logic [15:0] raw_mon
);

    logic [31:0] newer;
    logic [31:0] older;

    // two half-words in time order
    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            newer <= '0;
            older <= '0;
        end else begin
            newer <= {rx_mon, rx_l, rx_m, rx_h};
            older <= newer;
        end
    end

    // taken on the word edge, both launched on the mid-word edge
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            raw_h   <= '0;
            raw_m   <= '0;
            raw_l   <= '0;
            raw_mon <= '0;
        end else begin
            raw_h   <= {newer[7:0], older[7:0]};
            raw_m   <= {newer[15:8], older[15:8]};
            raw_l   <= {newer[23:16], older[23:16]};
            raw_mon <= {newer[31:24], older[31:24]};
        end
    end

endmodule
