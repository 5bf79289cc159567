module initap_lms #(
    parameter int WINDOW       = 16,
    parameter int FINE_WINDOW  = 64,
    parameter int UPDATES      = 112,
    parameter int FINE_UPDATES = 48,
    parameter int SETTLE_WORDS = 6,
    parameter int PUSH         = 8,
    parameter int AVERAGE      = 32,
    parameter int MON_AVERAGE  = 32
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            active,
    input  logic            parity,
    input  logic [15:0]     h,
    input  logic [15:0]     m,
    input  logic [15:0]     l,
    input  logic [15:0]     mon,
    input  logic [3:0][5:0] levels_even,
    input  logic [3:0][5:0] levels_odd,
    input  logic [4:0]      w1,
    input  logic [4:0]      w2,
    output logic            code_we,
    output logic [4:0]      w1_code,
    output logic [4:0]      w2_code,
    output logic [1:0][5:0] mon_code,
    output logic            done,
    output logic            flag_tap
);

    localparam int WIDTH = $clog2(FINE_WINDOW + 16);
    localparam logic [WIDTH-1:0] COARSE = WIDTH'(WINDOW);
    localparam logic [WIDTH-1:0] FINE = WIDTH'(FINE_WINDOW);
    localparam int TIMER = $clog2(SETTLE_WORDS + 1);
    localparam logic [TIMER-1:0] SETTLED = TIMER'(SETTLE_WORDS);
    localparam int COUNT = $clog2(UPDATES + 1);
    localparam logic [COUNT-1:0] LAST = COUNT'(UPDATES - 1);
    localparam int RUN = $clog2(PUSH + 1);
    localparam logic [RUN-1:0] RUN_FULL = RUN'(PUSH);
    localparam int SHIFT = $clog2(AVERAGE);
    localparam int MON_SHIFT = $clog2(MON_AVERAGE);
    localparam int SUM = ((SHIFT > MON_SHIFT) ? SHIFT : MON_SHIFT) + 6;
    localparam logic [COUNT-1:0] FIRST_KEPT = COUNT'(UPDATES - AVERAGE);
    localparam logic [COUNT-1:0] FIRST_MON = COUNT'(UPDATES - FINE_UPDATES - MON_AVERAGE + FINE_UPDATES / 4);
    localparam logic [COUNT-1:0] FIRST_FINE = COUNT'(UPDATES - FINE_UPDATES);

    logic [1:0]       tail;
    logic [16:0]      m_history;
    logic [15:0]      first_back;
    logic [15:0]      second_back;
    logic [1:0]       target;
    logic [1:0]       next_target;
    logic             next_kept;
    logic             next_mon_kept;
    logic [3:0]       target_hot;
    logic [3:0][15:0] decided;
    logic [15:0]      chosen;
    logic [15:0]      m_word;
    logic [15:0]      mon_word;
    logic [15:0]      even_mask;
    logic [3:0][5:0]  codes_even;
    logic [3:0][5:0]  codes_odd;
    logic [3:0][5:0]  stepped_even;
    logic [3:0][5:0]  stepped_odd;
    logic [TIMER-1:0] timer;
    logic [COUNT-1:0] updates;
    logic [COUNT-1:0] next_updates;
    logic [RUN-1:0]   push1;
    logic [RUN-1:0]   push2;
    logic             full;
    logic             full_now;
    logic             finishing;
    logic [WIDTH-1:0] seen;
    logic [WIDTH-1:0] agree1;
    logic [WIDTH-1:0] agree2;
    logic [WIDTH-1:0] seen_even;
    logic [WIDTH-1:0] ones_even;
    logic [WIDTH-1:0] seen_odd;
    logic [WIDTH-1:0] ones_odd;
    logic [WIDTH-1:0] seen_total;
    logic [WIDTH-1:0] agree1_total;
    logic [WIDTH-1:0] agree2_total;
    logic [WIDTH-1:0] seen_even_total;
    logic [WIDTH-1:0] ones_even_total;
    logic [WIDTH-1:0] seen_odd_total;
    logic [WIDTH-1:0] ones_odd_total;
    logic [1:0]       vote1;
    logic [1:0]       vote2;
    logic [1:0]       vote_even;
    logic [1:0]       vote_odd;
    logic             kept;
    logic             mon_kept;
    logic             fine;
    logic             next_fine;
    logic             top_seen;
    logic [SUM-1:0]   sum_w1;
    logic [SUM-1:0]   sum_w2;
    logic [SUM-1:0]   sum_even;
    logic [SUM-1:0]   sum_odd;

    // vote: 1 up, 2 down, 0 hold
    function automatic logic [1:0] vote(input logic [WIDTH-1:0] agreed, input logic [WIDTH-1:0] total);
        logic [WIDTH:0] twice;
        twice = {agreed, 1'b0};
        if (twice > {1'b0, total}) return 2'd1;
        if (twice < {1'b0, total}) return 2'd2;
        return 2'd0;
    endfunction

    function automatic logic [4:0] step_tap(input logic [4:0] tap, input logic [1:0] direction);
        if (direction == 2'd1 && tap != 5'd31) return tap + 5'd1;
        if (direction == 2'd2 && tap != 5'd0) return tap - 5'd1;
        return tap;
    endfunction

    function automatic logic [5:0] step_code(input logic [5:0] code, input logic [1:0] direction);
        if (direction == 2'd1 && code != 6'd63) return code + 6'd1;
        if (direction == 2'd2 && code != 6'd0) return code - 6'd1;
        return code;
    endfunction

    // sum over 2^shift codes to the nearest code, ties to even
    function automatic logic [5:0] mean_of(input logic [SUM-1:0] sum, input int shift);
        logic [SUM-1:0] whole;
        logic [SUM-1:0] rest;
        logic [SUM-1:0] half;
        whole = sum >> shift;
        rest  = sum - (whole << shift);
        half  = SUM'(1) << (shift - 1);
        if (rest > half || (rest == half && whole[0])) whole = whole + 1'b1;
        return whole[5:0];
    endfunction

    function automatic logic [RUN-1:0] pushed(input logic [RUN-1:0] run, input logic [4:0] tap, input logic [1:0] direction);
        if ((direction == 2'd1 && tap == 5'd31) || (direction == 2'd2 && tap == 5'd0)) begin
            return (run == RUN_FULL) ? run : run + 1'b1;
        end
        return '0;
    endfunction

    // level 3 first; in the fine updates levels 3, 2, 1, 0 in turn, each update's kept in registers;
    // the taps' means over the last AVERAGE updates, the monitor's over its last MON_AVERAGE level 3 windows
    assign next_updates  = updates + 1'b1;
    assign next_fine     = next_updates >= FIRST_FINE;
    assign next_kept     = next_updates >= FIRST_KEPT;
    assign next_mon_kept = next_updates >= FIRST_MON;
    assign next_target  = next_fine ? 2'd3 - next_updates[1:0] : 2'd3;

    // symbols decided at the target level, selected one-hot and taken with M and the monitor into
    // registers a word before they are counted; M of the symbols one and two back
    assign decided     = {h & m & l, ~h & m & l, ~h & ~m & l, ~h & ~m & ~l};
    assign m_history   = {m_word[14:0], tail};
    assign first_back  = m_history[16:1];
    assign second_back = m_history[15:0];

    assign seen_total      = seen + WIDTH'($countones(chosen));
    assign full_now        = seen_total >= (fine ? FINE : COARSE);
    assign agree1_total    = agree1 + WIDTH'($countones(chosen & ~(mon_word ^ first_back)));
    assign agree2_total    = agree2 + WIDTH'($countones(chosen & ~(mon_word ^ second_back)));
    assign seen_even_total = seen_even + WIDTH'($countones(chosen & even_mask));
    assign ones_even_total = ones_even + WIDTH'($countones(chosen & even_mask & mon_word));
    assign seen_odd_total  = seen_odd + WIDTH'($countones(chosen & ~even_mask));
    assign ones_odd_total  = ones_odd + WIDTH'($countones(chosen & ~even_mask & mon_word));

    // votes on the window's counts, taken the word after it filled
    assign vote1     = vote(agree1, seen);
    assign vote2     = vote(agree2, seen);
    assign vote_even = vote(ones_even, seen_even);
    assign vote_odd  = vote(ones_odd, seen_odd);

    always_comb begin
        stepped_even         = codes_even;
        stepped_odd          = codes_odd;
        stepped_even[target] = step_code(codes_even[target], vote_even);
        stepped_odd[target]  = step_code(codes_odd[target], vote_odd);
    end

    // to the served pin: the start, each update, then the means
    always_comb begin
        code_we     = 1'b0;
        w1_code     = w1;
        w2_code     = w2;
        mon_code[0] = codes_even[target];
        mon_code[1] = codes_odd[target];
        if (start) begin
            code_we     = 1'b1;
            w1_code     = '0;
            w2_code     = '0;
            mon_code[0] = levels_even[3];
            mon_code[1] = levels_odd[3];
        end else if (active && !done && finishing) begin
            code_we     = 1'b1;
            w1_code     = 5'(mean_of(sum_w1, SHIFT));
            w2_code     = 5'(mean_of(sum_w2, SHIFT));
            mon_code[0] = mean_of(sum_even, MON_SHIFT);
            mon_code[1] = mean_of(sum_odd, MON_SHIFT);
        end else if (active && !done && full && updates != LAST) begin
            code_we     = 1'b1;
            w1_code     = step_tap(w1, vote1);
            w2_code     = step_tap(w2, vote2);
            mon_code[0] = stepped_even[next_target];
            mon_code[1] = stepped_odd[next_target];
        end
    end

    assign flag_tap = done && (top_seen || push1 == RUN_FULL || push2 == RUN_FULL);

    // sign-sign steps, then the means
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail       <= '0;
            chosen     <= '0;
            m_word     <= '0;
            mon_word   <= '0;
            even_mask  <= '0;
            target     <= 2'd3;
            target_hot <= 4'b1000;
            fine       <= 1'b0;
            kept       <= 1'b0;
            mon_kept   <= 1'b0;
            timer      <= '0;
            updates    <= '0;
            push1      <= '0;
            push2      <= '0;
            full       <= 1'b0;
            finishing  <= 1'b0;
            seen       <= '0;
            agree1     <= '0;
            agree2     <= '0;
            seen_even  <= '0;
            ones_even  <= '0;
            seen_odd   <= '0;
            ones_odd   <= '0;
            codes_even <= {4{6'd32}};
            codes_odd  <= {4{6'd32}};
            sum_w1     <= '0;
            sum_w2     <= '0;
            sum_even   <= '0;
            sum_odd    <= '0;
            top_seen   <= 1'b0;
            done       <= 1'b0;
        end else begin
            tail      <= m_word[15:14];
            chosen    <= (decided[3] & {16{target_hot[3]}}) | (decided[2] & {16{target_hot[2]}})
                       | (decided[1] & {16{target_hot[1]}}) | (decided[0] & {16{target_hot[0]}});
            m_word    <= m;
            mon_word  <= mon;
            even_mask <= parity ? 16'haaaa : 16'h5555;
            if (start) begin
                target     <= 2'd3;
                target_hot <= 4'b1000;
                fine       <= FIRST_FINE == '0;
                kept       <= FIRST_KEPT == '0;
                mon_kept   <= FIRST_MON == '0;
                timer      <= '0;
                updates    <= '0;
                push1      <= '0;
                push2      <= '0;
                full       <= 1'b0;
                finishing  <= 1'b0;
                seen       <= '0;
                agree1     <= '0;
                agree2     <= '0;
                seen_even  <= '0;
                ones_even  <= '0;
                seen_odd   <= '0;
                ones_odd   <= '0;
                codes_even <= levels_even;
                codes_odd  <= levels_odd;
                sum_w1     <= '0;
                sum_w2     <= '0;
                sum_even   <= '0;
                sum_odd    <= '0;
                top_seen   <= 1'b0;
                done       <= 1'b0;
            end else if (active && !done) begin
                if (finishing) begin
                    codes_even[3] <= mean_of(sum_even, MON_SHIFT);
                    codes_odd[3]  <= mean_of(sum_odd, MON_SHIFT);
                    finishing     <= 1'b0;
                    done          <= 1'b1;
                end else if (full) begin
                    full       <= 1'b0;
                    seen       <= '0;
                    agree1     <= '0;
                    agree2     <= '0;
                    seen_even  <= '0;
                    ones_even  <= '0;
                    seen_odd   <= '0;
                    ones_odd   <= '0;
                    timer      <= '0;
                    target     <= next_target;
                    target_hot <= 4'b0001 << next_target;
                    fine       <= next_fine;
                    kept       <= next_kept;
                    mon_kept   <= next_mon_kept;
                    push1      <= pushed(push1, w1, vote1);
                    push2      <= pushed(push2, w2, vote2);
                    codes_even <= stepped_even;
                    codes_odd  <= stepped_odd;
                    updates    <= next_updates;
                    if (fine && (w1 == 5'd31 || w2 == 5'd31)) top_seen <= 1'b1;
                    if (kept) begin
                        sum_w1 <= sum_w1 + SUM'(w1);
                        sum_w2 <= sum_w2 + SUM'(w2);
                    end
                    if (mon_kept && target == 2'd3) begin
                        sum_even <= sum_even + SUM'(codes_even[3]);
                        sum_odd  <= sum_odd + SUM'(codes_odd[3]);
                    end
                    if (updates == LAST) finishing <= 1'b1;
                end else if (timer != SETTLED) begin
                    timer <= timer + 1'b1;
                end else begin
                    seen      <= seen_total;
                    agree1    <= agree1_total;
                    agree2    <= agree2_total;
                    seen_even <= seen_even_total;
                    ones_even <= ones_even_total;
                    seen_odd  <= seen_odd_total;
                    ones_odd  <= ones_odd_total;
                    if (full_now) full <= 1'b1;
                end
            end
        end
    end

endmodule
