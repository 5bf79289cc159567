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

    logic [5:0]     errors;
    logic           compared;
    logic [RUN-1:0] run;
    logic [32:0]    sum;

    assign sum = {1'b0, error_count} + 33'(errors);

    // count in the word after the compare
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors      <= '0;
            compared    <= 1'b0;
            run         <= '0;
            error_count <= '0;
            lock        <= 1'b0;
        end else begin
            errors   <= 6'($countones(received ^ expected));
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
                end else begin
                    run <= run + 1'b1;
                end
            end else begin
                error_count <= sum[32] ? '1 : sum[31:0];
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
