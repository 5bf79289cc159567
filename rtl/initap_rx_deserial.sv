module initap_rx_deserial #(
    parameter int LINES = 3
) (
    input  logic                    clk_half,
    input  logic                    rst_half_n,
    input  logic [LINES-1:0][7:0]   rx,
    output logic [LINES-1:0][15:0]  halves
);

    logic [LINES-1:0][7:0] newer;
    logic [LINES-1:0][7:0] older;

    // two half-words in time order, both launched on the mid-word edge for the word edge to take
    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            newer <= '0;
            older <= '0;
        end else begin
            newer <= rx;
            older <= newer;
        end
    end

    always_comb begin
        for (int n = 0; n < LINES; n++) halves[n] = {newer[n], older[n]};
    end

endmodule
