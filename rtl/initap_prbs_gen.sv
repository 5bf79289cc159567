module initap_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [1:0]  order,
    output logic [31:0] bits
);

    // mixed seed: from all ones the first thousands of bits are one-sided
    localparam logic [30:0] SEED = 31'h5a0f_3c96;

    logic [30:0] state;
    logic [30:0] from;
    logic [31:0] next7;
    logic [31:0] next15;
    logic [31:0] next31;

    // the last 32 bits, newest at bit 31, held with SEED as their state at reset
    function automatic logic [31:0] holding(input logic [30:0] now);
        logic [31:0] word;
        word = '0;
        for (int j = 0; j < 31; j++) word[31 - j] = now[j];
        return word;
    endfunction

    // 32 bits of x[n] = x[n-a] ^ x[n-b]; state bit j holds x[-1-j]
    function automatic logic [31:0] advance(input logic [30:0] now, input int tap_first, input int tap_second);
        logic [62:0] history;
        history = '0;
        for (int j = 0; j < 31; j++) history[30 - j] = (j < tap_first) ? now[j] : 1'b0;
        for (int n = 0; n < 32; n++) history[31 + n] = history[31 + n - tap_first] ^ history[31 + n - tap_second];
        return history[62:31];
    endfunction

    // the state is the newest 31 of the bits last given
    always_comb begin
        for (int j = 0; j < 31; j++) state[j] = bits[31 - j];
    end

    assign from = load ? SEED : state;

    assign next7  = advance(from, 7, 6);
    assign next15 = advance(from, 15, 14);
    assign next31 = advance(from, 31, 28);

    // order 3 runs as PRBS-31
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bits <= holding(SEED);
        else bits <= (order == 2'd0) ? next7 : ((order == 2'd1) ? next15 : next31);
    end

endmodule
