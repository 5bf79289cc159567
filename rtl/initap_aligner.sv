module initap_aligner (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  rotation,
    input  logic [15:0] raw_h,
    input  logic [15:0] raw_m,
    input  logic [15:0] raw_l,
    input  logic [15:0] raw_mon,
    output logic [15:0] prev_m,
    output logic [15:0] aligned_h,
    output logic [15:0] aligned_m,
    output logic [15:0] aligned_l,
    output logic [15:0] aligned_mon
);

    logic [15:0] prev_h;
    logic [15:0] prev_l;
    logic [15:0] prev_mon;

    // sixteen symbols from position rotation of the older word onward
    function automatic logic [15:0] pick(input logic [15:0] newer, input logic [15:0] older, input logic [3:0] shift);
        return 16'({newer, older} >> shift);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev_h      <= '0;
            prev_m      <= '0;
            prev_l      <= '0;
            prev_mon    <= '0;
            aligned_h   <= '0;
            aligned_m   <= '0;
            aligned_l   <= '0;
            aligned_mon <= '0;
        end else begin
            prev_h      <= raw_h;
            prev_m      <= raw_m;
            prev_l      <= raw_l;
            prev_mon    <= raw_mon;
            aligned_h   <= pick(raw_h, prev_h, rotation);
            aligned_m   <= pick(raw_m, prev_m, rotation);
            aligned_l   <= pick(raw_l, prev_l, rotation);
            aligned_mon <= pick(raw_mon, prev_mon, rotation);
        end
    end

endmodule
