module initap_offset_cal #(
    parameter int BATCH_WORDS  = 8,
    parameter int SETTLE_WORDS = 6
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            active,
    input  logic [15:0]     raw_m,
    input  logic [15:0]     raw_mon,
    input  logic [3:0][4:0] trim,
    output logic            trim_we,
    output logic [3:0][4:0] trim_code,
    output logic            done,
    output logic            flag_trim
);

    localparam int SAMPLES = 8 * BATCH_WORDS;
    localparam int WIDTH = $clog2(SAMPLES + 1);
    localparam logic [WIDTH-1:0] HALF = WIDTH'(SAMPLES / 2);
    localparam int TIMER = $clog2(SETTLE_WORDS + BATCH_WORDS + 1);
    localparam logic [TIMER-1:0] LAST_WORD = TIMER'(SETTLE_WORDS + BATCH_WORDS - 1);
    localparam logic [TIMER-1:0] FIRST_BATCH = TIMER'(SETTLE_WORDS);
    localparam logic [4:0] TRIM_MIDDLE = 5'd16;
    localparam logic [1:0] UP = 2'd1;
    localparam logic [1:0] DOWN = 2'd2;

    logic [TIMER-1:0]      timer;
    logic                  full;
    logic [3:0][1:0]       direction;
    logic [3:0][WIDTH-1:0] count;
    logic [3:0][WIDTH-1:0] last_count;
    logic [3:0]            line_done;
    logic [3:0][15:0]      decisions;
    logic [3:0][WIDTH-1:0] total;
    logic [3:0][4:0]       next_trim;
    logic [3:0][1:0]       next_direction;
    logic [3:0][WIDTH-1:0] next_last;
    logic [3:0]            next_done;
    logic                  railed;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] ones);
        return (ones > HALF) ? ones - HALF : HALF - ones;
    endfunction

    // lines 0, 1 even M and monitor, 2, 3 odd
    assign decisions = {raw_mon, raw_m, raw_mon, raw_m};

    for (genvar n = 0; n < 4; n++) begin : line
        logic [7:0] picked;
        for (genvar i = 0; i < 8; i++) begin : symbol
            assign picked[i] = decisions[n][2 * i + n / 2];
        end
        assign total[n] = count[n] + WIDTH'($countones(picked));
    end

    // a batch's step, decided the word after its count is in: a higher trim lowers the threshold
    always_comb begin
        next_trim      = trim;
        next_direction = direction;
        next_last      = last_count;
        next_done      = line_done;
        railed         = 1'b0;
        for (int n = 0; n < 4; n++) begin
            if (!line_done[n]) begin
                if (count[n] == HALF) begin
                    next_done[n] = 1'b1;
                end else if ((count[n] < HALF && direction[n] == DOWN) || (count[n] > HALF && direction[n] == UP)) begin
                    next_done[n] = 1'b1;
                    if (distance(last_count[n]) < distance(count[n])) begin
                        next_trim[n] = (direction[n] == UP) ? trim[n] - 5'd1 : trim[n] + 5'd1;
                    end
                end else if ((count[n] < HALF && trim[n] == 5'd31) || (count[n] > HALF && trim[n] == 5'd0)) begin
                    next_done[n] = 1'b1;
                    railed       = 1'b1;
                end else begin
                    next_trim[n]      = (count[n] < HALF) ? trim[n] + 5'd1 : trim[n] - 5'd1;
                    next_direction[n] = (count[n] < HALF) ? UP : DOWN;
                    next_last[n]      = count[n];
                end
            end
        end
    end

    assign done      = &line_done;
    assign trim_we   = start || (active && full && !done);
    assign trim_code = start ? {4{TRIM_MIDDLE}} : next_trim;

    // batches of BATCH_WORDS words, each after SETTLE_WORDS words at its trims
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer      <= '0;
            full       <= 1'b0;
            direction  <= '0;
            count      <= '0;
            last_count <= '0;
            line_done  <= '0;
            flag_trim  <= 1'b0;
        end else if (start) begin
            timer      <= '0;
            full       <= 1'b0;
            direction  <= '0;
            count      <= '0;
            last_count <= '0;
            line_done  <= '0;
            flag_trim  <= 1'b0;
        end else if (active && !done) begin
            if (full) begin
                full       <= 1'b0;
                count      <= '0;
                direction  <= next_direction;
                last_count <= next_last;
                line_done  <= next_done;
                if (railed) flag_trim <= 1'b1;
            end
            if (timer < FIRST_BATCH) begin
                timer <= timer + 1'b1;
            end else if (timer != LAST_WORD) begin
                timer <= timer + 1'b1;
                count <= total;
            end else begin
                timer <= '0;
                count <= total;
                full  <= 1'b1;
            end
        end
    end

endmodule
