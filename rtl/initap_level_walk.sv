module initap_level_walk #(
    parameter int SAMPLES      = 64,
    parameter int SETTLE_WORDS = 6,
    parameter int START_CODE   = 10,
    parameter int SPACING      = 15
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 again,
    input  logic                 place,
    input  logic                 active,
    input  logic [2:0]           pin,
    input  logic [7:0]           holding,
    input  logic                 enable,
    input  logic                 parity,
    input  logic [15:0]          h,
    input  logic [15:0]          m,
    input  logic [15:0]          l,
    input  logic [15:0]          mon,
    input  logic [31:0]          ref_bits,
    input  logic [7:0][5:0]      codes,
    input  logic [1:0][5:0]      top,
    output logic [7:0]           code_we,
    output logic [7:0][5:0]      code_value,
    output logic                 level_clear,
    output logic [7:0]           level_we,
    output logic [5:0]           level_value,
    output logic                 done,
    output logic                 slot_free
);

    // walk c is line c % 4 (H, M, L, monitor) in phase c / 4, coarse code c of the pin (even H M L
    // monitor, then odd); each walks its own levels
    localparam int WALKS = 8;
    localparam int LINES = 6;
    localparam int WIDTH = $clog2(SAMPLES + 16);
    localparam logic [WIDTH-1:0] ENOUGH = WIDTH'(SAMPLES);
    localparam int TIMER = $clog2(SETTLE_WORDS + 2);
    localparam logic [TIMER-1:0] SETTLED = TIMER'(SETTLE_WORDS + 1);
    localparam int PART = $clog2(17);
    localparam logic [1:0] UP = 2'd1;
    localparam logic [1:0] DOWN = 2'd2;
    localparam logic [5:0] LINE_START = 6'(START_CODE + SPACING);
    localparam logic [5:0] MONITOR_START = 6'(START_CODE);

    logic [WALKS-1:0][1:0]       level;
    logic [WALKS-1:0][TIMER-1:0] timer;
    logic [WALKS-1:0][1:0]       direction;
    logic [WALKS-1:0][WIDTH-1:0] seen;
    logic [WALKS-1:0][WIDTH-1:0] ones;
    logic [WALKS-1:0][WIDTH-1:0] last_distance;
    logic [WALKS-1:0]            walk_done;
    logic [WALKS-1:0]            full;
    logic [WALKS-1:0][WIDTH-1:0] seen_total;
    logic [WALKS-1:0][WIDTH-1:0] ones_total;
    logic [WALKS-1:0][PART-1:0]  seen_word;
    logic [WALKS-1:0][PART-1:0]  ones_word;
    logic                        counted;
    logic                        refining;
    logic                        placed;
    logic [15:0]                 even_symbols;
    logic [1:0]                  right_tail;
    logic [15:0]                 ref_msb;
    logic [15:0]                 ref_lsb;
    logic [15:0]                 right;
    logic [16:0]                 right_history;
    logic [15:0]                 usable;

    // two slots of H, M and L lower and upper levels in half codes, each kept from a pin's SCAN to its
    // REFINE
    logic [1:0]                       slot_valid;
    logic [1:0][2:0]                  slot_pin;
    logic [LINES-1:0][6:0]            lower0;
    logic [LINES-1:0][6:0]            upper0;
    logic [LINES-1:0][6:0]            lower1;
    logic [LINES-1:0][6:0]            upper1;
    logic [LINES-1:0][6:0]            lower;
    logic [LINES-1:0][6:0]            upper;
    logic [LINES-1:0][6:0]            own_lower;
    logic [LINES-1:0][5:0]            own_start;
    logic [LINES-1:0][5:0]            upper_start;
    logic                             slot;
    logic [1:0]                       slot_open;
    logic                             new_slot;
    logic                             own_slot;

    // a full walk is taken in hand, its counts compared and its next codes formed the word after,
    // and the decision written the word after that; one walk enters each word
    logic                        taken;
    logic [2:0]                  taken_walk;
    logic [WALKS-1:0]            taken_hot;
    logic [WIDTH-1:0]            taken_seen;
    logic [WIDTH-1:0]            taken_ones;
    logic [WIDTH-1:0]            taken_last;
    logic [1:0]                  taken_direction;
    logic [1:0]                  taken_level;
    logic [5:0]                  taken_code;
    logic [5:0]                  taken_upper;
    logic [WALKS-1:0]            in_hand;
    logic [WALKS-1:0]            waiting;
    logic [WALKS-1:0]            next_hot;
    logic                        held;
    logic [2:0]                  held_walk;
    logic [WALKS-1:0]            held_hot;
    logic                        more;
    logic                        fewer;
    logic                        farther;
    logic [WIDTH-1:0]            held_distance;
    logic [WIDTH-1:0]            held_last;
    logic [1:0]                  held_direction;
    logic [1:0]                  held_level;
    logic [5:0]                  held_code;
    logic [5:0]                  held_up;
    logic [5:0]                  held_down;
    logic [5:0]                  held_start;
    logic [5:0]                  held_start_up;
    logic [5:0]                  held_start_down;
    logic [5:0]                  held_upper;
    logic                        ready;
    logic [2:0]                  next_walk;

    logic [WIDTH:0]              twice;
    logic [WIDTH:0]              taken_distance;

    logic                        reversal;
    logic                        settled;
    logic                        at_end;
    logic                        back;
    logic [5:0]                  kept;
    logic [5:0]                  next_code;
    logic                        held_phase;
    logic [1:0]                  held_line;
    logic                        held_top;
    logic [WIDTH+1:0]            last_thrice;
    logic [WIDTH+1:0]            distance_thrice;
    logic                        near_back;
    logic                        near_here;
    logic [6:0]                  found;

    // levels of each line's walk: H 2 and 3, M 1 and 2, L 0 and 1, the monitor 0 to 3
    function automatic logic [1:0] first_of(input logic [1:0] line);
        return (line == 2'd0) ? 2'd2 : ((line == 2'd1) ? 2'd1 : 2'd0);
    endfunction

    function automatic logic [1:0] last_of(input logic [1:0] line);
        return (line == 2'd0 || line == 2'd3) ? 2'd3 : ((line == 2'd1) ? 2'd2 : 2'd1);
    endfunction

    // a line walk's place in a slot: even H, M, L, then odd
    function automatic logic [2:0] entry_of(input logic [2:0] walk);
        return walk[2] ? walk - 3'd1 : walk;
    endfunction

    // the start of a walk's next level, SPACING above a code
    function automatic logic [5:0] start_above(input logic [5:0] code);
        logic [6:0] sum;
        sum = 7'(code) + 7'(SPACING);
        return (sum > 7'd63) ? 6'd63 : sum[5:0];
    endfunction

    // midpoint of two half codes to the nearest code, ties to even
    function automatic logic [5:0] middle_of(input logic [6:0] low, input logic [6:0] high);
        logic [7:0] sum;
        logic [5:0] whole;
        sum   = 8'(low) + 8'(high);
        whole = sum[7:2];
        return whole + 6'(sum[1] && (sum[0] || whole[0]));
    endfunction

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            ref_msb[i] = ref_bits[2 * i];
            ref_lsb[i] = ref_bits[2 * i] ^ ref_bits[2 * i + 1];
        end
    end

    // in REFINE only symbols whose two previous symbols were decided right, so the taps were right
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            right[i] = ({1'b0, h[i]} + {1'b0, m[i]} + {1'b0, l[i]}) == {ref_msb[i], ref_lsb[i]};
        end
    end

    assign right_history = {right[14:0], right_tail};
    assign usable        = refining ? right_history[16:1] & right_history[15:0] : 16'hffff;

    // each walk's symbols of its level and phase, counted in parallel into registers and added a
    // word later; the settle count is a word longer, so that the same words are counted
    for (genvar c = 0; c < WALKS; c++) begin : walk
        localparam int LINE = c % 4;
        localparam bit PHASE = c >= 4;
        logic [15:0] match;
        logic [15:0] high;
        logic [15:0] decisions;

        assign decisions = (LINE == 0) ? h : ((LINE == 1) ? m : ((LINE == 2) ? l : mon));

        always_comb begin
            for (int i = 0; i < 16; i++) begin
                match[i] = (even_symbols[i] ^ PHASE) && {ref_msb[i], ref_lsb[i]} == level[c] && usable[i];
            end
        end

        assign high          = match & decisions;
        assign seen_total[c] = seen[c] + WIDTH'(seen_word[c]);
        assign ones_total[c] = ones[c] + WIDTH'(ones_word[c]);

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                seen_word[c] <= '0;
                ones_word[c] <= '0;
            end else begin
                seen_word[c] <= PART'($countones(match));
                ones_word[c] <= PART'($countones(high));
            end
        end
    end

    // the next full walk to decide, lowest first, one a word in turn
    assign in_hand  = (taken ? taken_hot : '0) | (held ? held_hot : '0);
    assign waiting  = full & ~in_hand;
    assign ready    = |waiting;
    assign next_hot = waiting & (~waiting + 1'b1);

    always_comb begin
        next_walk = '0;
        for (int c = 0; c < WALKS; c++) if (next_hot[c]) next_walk = 3'(c);
    end

    // the walk in hand: its counts against half
    assign twice          = {taken_ones, 1'b0};
    assign taken_distance = (twice > {1'b0, taken_seen}) ? twice - {1'b0, taken_seen} : {1'b0, taken_seen} - twice;

    // the decision: more ones than half steps the code up (a higher coarse code raises the threshold)
    assign held_phase = held_walk[2];
    assign held_line  = held_walk[1:0];
    assign held_top   = held_level == last_of(held_line);
    assign reversal   = (more && held_direction == DOWN) || (fewer && held_direction == UP);
    assign settled    = (!more && !fewer) || reversal;
    assign at_end     = (more && held_code == 6'd63) || (fewer && held_code == 6'd0);

    // on a reversal keep the code nearer half; a walk again starts its upper level at its last code
    assign back      = reversal && farther;
    assign kept      = back ? ((held_direction == UP) ? held_down : held_up) : held_code;

    // the level found to half a code: between the two codes of a reversal, unless one count is over
    // three times nearer half than the other
    assign last_thrice     = (WIDTH+2)'(held_last) + (WIDTH+2)'({held_last, 1'b0});
    assign distance_thrice = (WIDTH+2)'(held_distance) + (WIDTH+2)'({held_distance, 1'b0});
    assign near_back       = last_thrice < (WIDTH+2)'(held_distance);
    assign near_here       = (WIDTH+2)'(held_last) > distance_thrice;
    assign found           = (!reversal || near_back || near_here) ? {kept, 1'b0}
                           : ((held_direction == UP) ? {held_code, 1'b0} - 7'd1 : {held_code, 1'b0} + 7'd1);
    assign next_code = refining ? held_upper
                     : (back ? ((held_direction == UP) ? held_start_down : held_start_up) : held_start);

    // a free slot for SCAN, or the slot that the pin to REFINE holds
    always_comb begin
        for (int s = 0; s < 2; s++) slot_open[s] = !slot_valid[s] || !holding[slot_pin[s]];
        new_slot = !slot_open[0];
        own_slot = slot_valid[1] && slot_pin[1] == pin;
    end

    // SCAN ends when every walk has its codes, REFINE once the lines are placed
    assign slot_free = |slot_open;
    assign done      = &walk_done && (!refining || placed);
    assign lower     = slot ? lower1 : lower0;
    assign upper     = slot ? upper1 : upper0;
    assign own_lower = own_slot ? lower1 : lower0;

    // a walk again starts each level at the whole code at or below its half code
    for (genvar n = 0; n < LINES; n++) begin : start_code
        assign own_start[n]   = own_lower[n][6:1];
        assign upper_start[n] = upper[n][6:1];
    end

    // codes to the served pin: the starts, each decision, the placements
    always_comb begin
        code_we     = '0;
        code_value  = codes;
        level_clear = 1'b0;
        level_we    = '0;
        level_value = kept;
        if (start) begin
            level_clear = !again;
            for (int c = 0; c < WALKS; c++) begin
                code_we[c]    = (c % 4 != 3) || !again;
                code_value[c] = (c % 4 == 3) ? MONITOR_START : (again ? own_start[entry_of(3'(c))] : LINE_START);
            end
        end else if (active && (place || (refining && &walk_done && !placed))) begin
            for (int c = 0; c < WALKS; c++) begin
                code_we[c]    = (c % 4 != 3) || place;
                code_value[c] = (c % 4 == 3) ? top[c / 4] : middle_of(lower[entry_of(3'(c))], upper[entry_of(3'(c))]);
            end
        end else if (active && held && !(at_end && !settled)) begin
            code_we[held_walk] = 1'b1;
            if (settled) code_value[held_walk] = held_top ? kept : next_code;
            else code_value[held_walk] = more ? held_code + 6'd1 : held_code - 6'd1;
            level_we[{held_phase, held_level}] = settled && held_line == 2'd3;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level          <= '0;
            timer          <= '0;
            direction      <= '0;
            seen           <= '0;
            ones           <= '0;
            last_distance  <= '0;
            walk_done      <= '0;
            full           <= '0;
            refining       <= 1'b0;
            placed         <= 1'b0;
            even_symbols   <= '0;
            right_tail     <= '0;
            counted        <= 1'b0;
            slot_valid     <= '0;
            slot_pin       <= '0;
            lower0         <= '0;
            upper0         <= '0;
            lower1         <= '0;
            upper1         <= '0;
            slot           <= 1'b0;
            taken           <= 1'b0;
            taken_walk      <= '0;
            taken_hot       <= '0;
            taken_seen      <= '0;
            taken_ones      <= '0;
            taken_last      <= '0;
            taken_direction <= '0;
            taken_level     <= '0;
            taken_code      <= '0;
            taken_upper     <= '0;
            held            <= 1'b0;
            held_walk       <= '0;
            held_hot        <= '0;
            more            <= 1'b0;
            fewer           <= 1'b0;
            farther         <= 1'b0;
            held_distance   <= '0;
            held_last       <= '0;
            held_direction  <= '0;
            held_level      <= '0;
            held_code       <= '0;
            held_up         <= '0;
            held_down       <= '0;
            held_start      <= '0;
            held_start_up   <= '0;
            held_start_down <= '0;
            held_upper      <= '0;
        end else begin
            right_tail   <= right[15:14];
            even_symbols <= parity ? 16'haaaa : 16'h5555;
            counted      <= enable;
            for (int s = 0; s < 2; s++) if (slot_valid[s] && !holding[slot_pin[s]]) slot_valid[s] <= 1'b0;

            if (start) begin
                refining <= again;
                placed   <= 1'b0;
                taken    <= 1'b0;
                held     <= 1'b0;
                for (int c = 0; c < WALKS; c++) begin
                    level[c]         <= first_of(2'(c % 4));
                    timer[c]         <= '0;
                    direction[c]     <= '0;
                    seen[c]          <= '0;
                    ones[c]          <= '0;
                    last_distance[c] <= '0;
                    full[c]          <= 1'b0;
                    walk_done[c]     <= again && (c % 4 == 3);
                end
                if (again) begin
                    slot <= own_slot;
                end else begin
                    slot                 <= new_slot;
                    slot_valid[new_slot] <= 1'b1;
                    slot_pin[new_slot]   <= pin;
                    if (new_slot) begin
                        lower1 <= '0;
                        upper1 <= '0;
                    end else begin
                        lower0 <= '0;
                        upper0 <= '0;
                    end
                end
            end else if (active) begin
                if (refining && &walk_done) placed <= 1'b1;

                // counting, each walk on its own level and phase
                for (int c = 0; c < WALKS; c++) begin
                    if (counted && !walk_done[c] && !full[c]) begin
                        if (timer[c] != SETTLED) begin
                            timer[c] <= timer[c] + 1'b1;
                        end else begin
                            seen[c] <= seen_total[c];
                            ones[c] <= ones_total[c];
                            if (seen_total[c] >= ENOUGH) full[c] <= 1'b1;
                        end
                    end
                end

                // the decision in hand
                if (held) begin
                    full[held_walk] <= 1'b0;
                    seen[held_walk] <= '0;
                    ones[held_walk] <= '0;
                    if (settled) begin
                        direction[held_walk] <= '0;
                        timer[held_walk]     <= '0;
                        if (held_line != 2'd3) begin
                            if (held_level == first_of(held_line)) begin
                                if (slot) lower1[entry_of(held_walk)] <= found;
                                else lower0[entry_of(held_walk)] <= found;
                            end else begin
                                if (slot) upper1[entry_of(held_walk)] <= found;
                                else upper0[entry_of(held_walk)] <= found;
                            end
                        end
                        if (held_top) walk_done[held_walk] <= 1'b1;
                        else level[held_walk] <= held_level + 2'd1;
                    end else if (at_end) begin
                        direction[held_walk] <= '0;
                    end else begin
                        direction[held_walk]     <= more ? UP : DOWN;
                        last_distance[held_walk] <= held_distance;
                        timer[held_walk]         <= '0;
                    end
                end

                // the next one taken in hand, and the one in hand compared
                taken <= ready;
                if (ready) begin
                    taken_walk      <= next_walk;
                    taken_hot       <= next_hot;
                    taken_seen      <= seen[next_walk];
                    taken_ones      <= ones[next_walk];
                    taken_last      <= last_distance[next_walk];
                    taken_direction <= direction[next_walk];
                    taken_level     <= level[next_walk];
                    taken_code      <= codes[next_walk];
                    taken_upper     <= upper_start[entry_of(next_walk)];
                end
                held <= taken;
                if (taken) begin
                    held_walk       <= taken_walk;
                    held_hot        <= taken_hot;
                    more            <= twice > {1'b0, taken_seen};
                    fewer           <= twice < {1'b0, taken_seen};
                    farther         <= {1'b0, taken_last} < taken_distance;
                    held_distance   <= taken_distance[WIDTH-1:0];
                    held_last       <= taken_last;
                    held_direction  <= taken_direction;
                    held_level      <= taken_level;
                    held_code       <= taken_code;
                    held_up         <= taken_code + 6'd1;
                    held_down       <= taken_code - 6'd1;
                    held_start      <= start_above(taken_code);
                    held_start_up   <= start_above(taken_code + 6'd1);
                    held_start_down <= start_above(taken_code - 6'd1);
                    held_upper      <= taken_upper;
                end
            end else begin
                taken <= 1'b0;
                held  <= 1'b0;
            end
        end
    end

endmodule
