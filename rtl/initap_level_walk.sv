module initap_level_walk #(
    parameter int SAMPLES      = 64,
    parameter int SETTLE_WORDS = 6,
    parameter int START_CODE   = 10,
    parameter int SPACING      = 15,
    parameter int FIRST_LEVEL  = 0,
    parameter int LAST_LEVEL   = 3,
    parameter bit PHASE        = 1'b0
) (
    input  logic                               clk,
    input  logic                               rst_n,
    input  logic                               start,
    input  logic                               again,
    input  logic                               enable,
    input  logic                               parity,
    input  logic [15:0]                        decisions,
    input  logic [15:0]                        usable,
    input  logic [15:0]                        ref_msb,
    input  logic [15:0]                        ref_lsb,
    output logic [5:0]                         code,
    output logic [LAST_LEVEL:FIRST_LEVEL][5:0] levels,
    output logic                               done
);

    localparam int WIDTH = $clog2(SAMPLES + 17) + 1;
    localparam logic [WIDTH-1:0] ENOUGH = WIDTH'(SAMPLES);
    localparam int TIMER = $clog2(SETTLE_WORDS + 1);
    localparam logic [TIMER-1:0] SETTLED = TIMER'(SETTLE_WORDS);
    localparam logic [1:0] UP = 2'd1;
    localparam logic [1:0] DOWN = 2'd2;

    logic [1:0]       level;
    logic [TIMER-1:0] timer;
    logic [1:0]       direction;
    logic [WIDTH-1:0] seen;
    logic [WIDTH-1:0] ones;
    logic [WIDTH-1:0] last_distance;
    logic [15:0]      match;
    logic [WIDTH-1:0] seen_total;
    logic [WIDTH-1:0] ones_total;
    logic [WIDTH-1:0] twice_ones;
    logic [WIDTH-1:0] now_distance;
    logic             more;
    logic             fewer;
    logic [5:0]       kept;
    logic [6:0]       next_start;
    logic             reuse;
    logic [5:0]       first_code;
    logic [5:0]       next_code;

    // this phase's symbols of the level under scan
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            match[i] = (((i % 2) == 1) ^ parity ^ PHASE) == 1'b0 && {ref_msb[i], ref_lsb[i]} == level
                       && usable[i];
        end
    end

    assign seen_total   = seen + WIDTH'($countones(match));
    assign ones_total   = ones + WIDTH'($countones(match & decisions));
    assign twice_ones   = ones_total << 1;
    assign more         = twice_ones > seen_total;
    assign fewer        = twice_ones < seen_total;
    assign now_distance = more ? twice_ones - seen_total : seen_total - twice_ones;

    // on a reversal keep the code nearer half
    always_comb begin
        kept = code;
        if ((more && direction == DOWN) || (fewer && direction == UP)) begin
            if (last_distance < now_distance) kept = (direction == UP) ? code - 6'd1 : code + 6'd1;
        end
    end

    assign next_start = 7'(kept) + 7'(SPACING);

    // a walk again starts each level at its last code
    always_comb begin
        first_code = levels[FIRST_LEVEL];
        next_code  = (next_start > 7'd63) ? 6'd63 : next_start[5:0];
        for (int k = FIRST_LEVEL; k < LAST_LEVEL; k++) begin
            if (reuse && level == 2'(k)) next_code = levels[k + 1];
        end
    end

    // a higher coarse code raises the threshold: too many ones step it up
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level         <= 2'(FIRST_LEVEL);
            timer         <= '0;
            direction     <= '0;
            seen          <= '0;
            ones          <= '0;
            last_distance <= '0;
            code          <= 6'(START_CODE);
            levels        <= '0;
            reuse         <= 1'b0;
            done          <= 1'b0;
        end else if (start) begin
            level         <= 2'(FIRST_LEVEL);
            timer         <= '0;
            direction     <= '0;
            seen          <= '0;
            ones          <= '0;
            last_distance <= '0;
            code          <= again ? first_code : 6'(START_CODE);
            reuse         <= again;
            done          <= 1'b0;
            if (!again) levels <= '0;
        end else if (enable && !done) begin
            if (timer != SETTLED) begin
                timer <= timer + 1'b1;
            end else if (seen_total < ENOUGH) begin
                seen <= seen_total;
                ones <= ones_total;
            end else begin
                seen <= '0;
                ones <= '0;
                if (!more && !fewer || (more && direction == DOWN) || (fewer && direction == UP)) begin
                    for (int k = FIRST_LEVEL; k <= LAST_LEVEL; k++) begin
                        if (level == 2'(k)) levels[k] <= kept;
                    end
                    direction     <= '0;
                    timer         <= '0;
                    if (level == 2'(LAST_LEVEL)) begin
                        code <= kept;
                        done <= 1'b1;
                    end else begin
                        level <= level + 2'd1;
                        code  <= next_code;
                    end
                end else if ((more && code == 6'd63) || (fewer && code == 6'd0)) begin
                    direction <= '0;
                end else begin
                    code          <= more ? code + 6'd1 : code - 6'd1;
                    direction     <= more ? UP : DOWN;
                    last_distance <= now_distance;
                    timer         <= '0;
                end
            end
        end
    end

endmodule
