module initap_aligner #(
    parameter int LINES = 3
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [3:0]             rotation,
    input  logic [LINES-1:0][15:0] halves,
    output logic [15:0]            raw_first,
    output logic [LINES-1:0][15:0] aligned
);

    logic [LINES-1:0][15:0] raw;

    // sixteen symbols from position rotation of the older word onward
    function automatic logic [15:0] pick(input logic [15:0] newer, input logic [15:0] older, input logic [3:0] shift);
        return 16'({newer, older} >> shift);
    endfunction

    // the word as it came, and the one before it rotated into the newer one; line 0's word for the
    // engine's alignment and calibration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw     <= '0;
            aligned <= '0;
        end else begin
            for (int n = 0; n < LINES; n++) begin
                raw[n]     <= halves[n];
                aligned[n] <= pick(halves[n], raw[n], rotation);
            end
        end
    end

    assign raw_first = raw[0];

endmodule
