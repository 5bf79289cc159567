module initap_aligner #(
    parameter int LINES = 3
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [3:0]             rotation,
    input  logic [LINES-1:0][15:0] raw,
    output logic [LINES-1:0][15:0] aligned
);

    logic [LINES-1:0][15:0] prev;

    // sixteen symbols from position rotation of the older word onward
    function automatic logic [15:0] pick(input logic [15:0] newer, input logic [15:0] older, input logic [3:0] shift);
        return 16'({newer, older} >> shift);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev    <= '0;
            aligned <= '0;
        end else begin
            for (int n = 0; n < LINES; n++) begin
                prev[n]    <= raw[n];
                aligned[n] <= pick(raw[n], prev[n], rotation);
            end
        end
    end

endmodule
