module initap_checker #(
    parameter int LOCK_WORDS = 8,
    parameter int LOCK_BITS  = 4,
    parameter int LOSS_WORDS = 8,
    parameter int LOSS_BITS  = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [31:0] received,
    input  logic [31:0] expected,
    output logic [31:0] error_count,
    output logic        lock
);

    localparam int RUN = $clog2(LOSS_WORDS + LOCK_WORDS + 1);
    localparam logic [RUN-1:0] LOCK_RUN = RUN'(LOCK_WORDS - 1);
    localparam logic [RUN-1:0] LOSS_RUN = RUN'(LOSS_WORDS - 1);

    logic [31:0]    difference;
    logic [4:0]     errors_low;
    logic [4:0]     errors_high;
    logic [5:0]     errors;
    logic           compared;
    logic [RUN-1:0] run;
    logic [8:0]     low;
    logic [23:0]    high_up;
    logic [1:0]     carry_up;
    logic [31:0]    counted;

    // each half-word's errors counted in the word after the compare, then summed
    assign difference = received ^ expected;
    assign errors     = {1'b0, errors_low} + {1'b0, errors_high};

    // the count's low byte takes the word's errors; its upper 24 bits step to a value kept one ahead,
    // which steps itself a byte a word (a word adds at most 32, so the next carry is 8 words away)
    assign low     = {1'b0, error_count[7:0]} + 9'(errors);
    assign counted = !low[8] ? {error_count[31:8], low[7:0]} : ((&error_count[31:8]) ? '1 : {high_up, low[7:0]});

    // count in the word after the compare
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_low  <= '0;
            errors_high <= '0;
            compared    <= 1'b0;
            run         <= '0;
            error_count <= '0;
            high_up     <= 24'd1;
            carry_up    <= '0;
            lock        <= 1'b0;
        end else begin
            carry_up <= '0;
            if (carry_up[0]) begin
                high_up[15:8] <= high_up[15:8] + 8'd1;
                carry_up[1]   <= &high_up[15:8];
            end
            if (carry_up[1]) high_up[23:16] <= high_up[23:16] + 8'd1;
            errors_low  <= 5'($countones(difference[15:0]));
            errors_high <= 5'($countones(difference[31:16]));
            compared <= enable;
            if (!enable || !compared) begin
                lock <= 1'b0;
                run  <= '0;
            end else if (!lock) begin
                if (errors > 6'(LOCK_BITS)) begin
                    run <= '0;
                end else if (run == LOCK_RUN) begin
                    lock        <= 1'b1;
                    run         <= '0;
                    error_count <= '0;
                    high_up     <= 24'd1;
                    carry_up    <= '0;
                end else begin
                    run <= run + 1'b1;
                end
            end else begin
                error_count <= counted;
                if (low[8] && !(&error_count[31:8])) begin
                    high_up[7:0] <= high_up[7:0] + 8'd1;
                    carry_up[0]  <= &high_up[7:0];
                end
                if (errors <= 6'(LOSS_BITS)) begin
                    run <= '0;
                end else if (run == LOSS_RUN) begin
                    lock <= 1'b0;
                    run  <= '0;
                end else begin
                    run <= run + 1'b1;
                end
            end
        end
    end

endmodule
