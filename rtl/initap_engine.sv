module initap_engine #(
    parameter int SETTLE_WORDS    = 6,
    parameter int CAL_BATCH_WORDS = 8,
    parameter int SCAN_SAMPLES    = 64,
    parameter int SCAN_START_CODE = 10,
    parameter int SCAN_SPACING    = 15,
    parameter int LMS_WINDOW      = 16,
    parameter int LMS_FINE_WINDOW = 64,
    parameter int LMS_UPDATES     = 112,
    parameter int LMS_FINE        = 48,
    parameter int LMS_PUSH        = 8,
    parameter int LMS_AVERAGE     = 32,
    parameter int LMS_MON_AVERAGE = 32,
    parameter int CHECK_WORDS     = 256,
    parameter int TIMEOUT_OFFSET  = 640,
    parameter int TIMEOUT_ALIGN   = 256,
    parameter int TIMEOUT_SCAN    = 1536,
    parameter int TIMEOUT_PLACE   = 4,
    parameter int TIMEOUT_LMS     = 2048,
    parameter int TIMEOUT_REFINE  = 1536,
    parameter int TIMEOUT_CHECK   = 512
) (
    input  logic                      clk_word,
    input  logic                      clk_half,
    input  logic                      rst_n,
    input  logic                      rst_word_sync_n,
    input  logic                      rst_half_sync_n,
    input  logic [7:0]                train_start,
    input  logic [7:0][7:0]           rx_mon,
    input  logic [7:0][15:0]          raw_m,
    input  logic [7:0][15:0]          aligned_h,
    input  logic [7:0][15:0]          aligned_m,
    input  logic [7:0][15:0]          aligned_l,
    input  logic [7:0][31:0]          reference_bits,
    input  logic [7:0]                reference_running,
    input  logic [7:0][3:0]           word_offset,
    input  logic [7:0]                checker_lock,
    input  logic [7:0][3:0][4:0]      trim_cal,
    input  logic [7:0][1:0][5:0]      level_top,
    input  logic [7:0][3:0][5:0]      coarse_even,
    input  logic [7:0][3:0][5:0]      coarse_odd,
    input  logic [7:0][3:0][5:0]      level_even,
    input  logic [7:0][3:0][5:0]      level_odd,
    input  logic [7:0][4:0]           tap1,
    input  logic [7:0][4:0]           tap2,
    output logic [7:0][3:0]           state,
    output logic [7:0]                first,
    output logic [7:0]                busy,
    output logic [7:0]                done,
    output logic [7:0]                flag_trim,
    output logic [7:0]                flag_tap,
    output logic [7:0]                flag_timeout,
    output logic [7:0][3:0]           timeout_state,
    output logic [7:0]                send_marker,
    output logic [15:0]               marker,
    output logic [7:0]                offset_we,
    output logic [3:0]                offset_code,
    output logic [7:0]                latency_we,
    output logic [4:0]                latency_code,
    output logic [7:0]                trim_we,
    output logic [3:0][4:0]           trim_code,
    output logic [7:0][7:0]           walk_we,
    output logic [7:0][5:0]           walk_code,
    output logic [7:0]                level_clear,
    output logic [7:0][7:0]           level_we,
    output logic [5:0]                level_code,
    output logic [7:0]                lms_we,
    output logic [1:0][5:0]           lms_mon,
    output logic [4:0]                lms_w1,
    output logic [4:0]                lms_w2
);

    localparam int CAL = 0;
    localparam int ALIGNER = 1;
    localparam int WALK = 2;
    localparam int TRAIN = 3;

    logic            rst_word_n;
    logic            rst_half_n;
    logic [3:0]      serving;
    logic [3:0][2:0] served;
    logic [3:0][7:0] served_hot;
    logic [7:0]      cal_hot;
    logic [7:0]      align_hot;
    logic [7:0]      walk_hot;
    logic [7:0]      lms_hot;
    logic [15:0]     align_m;
    logic [3:0][4:0] cal_trims;
    logic [7:0][5:0] walk_codes;
    logic [1:0][5:0] walk_top;
    logic [3:0][5:0] lms_levels_even;
    logic [3:0][5:0] lms_levels_odd;
    logic [4:0]      lms_tap1;
    logic [4:0]      lms_tap2;
    logic [3:0]      starting;
    logic [3:0]      live;
    logic            walk_again;
    logic            walk_place;
    logic [7:0]      holding;
    logic            cal_done;
    logic            cal_flag;
    logic            cal_trim_we;
    logic [3:0][4:0] cal_trim_code;
    logic [3:0]      align_offset_code;
    logic [4:0]      align_latency_code;
    logic [7:0][5:0] walk_code_value;
    logic [5:0]      walk_level_code;
    logic [1:0][5:0] lms_mon_code;
    logic [4:0]      lms_w1_code;
    logic [4:0]      lms_w2_code;
    logic            align_found;
    logic            align_marker;
    logic            align_offset_we;
    logic            align_latency_we;
    logic            walk_done;
    logic            walk_slot_free;
    logic [7:0]      walk_code_we;
    logic            walk_level_clear;
    logic [7:0]      walk_level_we;
    logic [3:0]      walk_offset;
    logic [3:0]      lms_offset;
    logic [15:0]     cal_m;
    logic [15:0]     cal_mon_word;
    logic [15:0]     walk_h;
    logic [15:0]     walk_m;
    logic [15:0]     walk_l;
    logic [15:0]     walk_mon_word;
    logic [31:0]     walk_ref;
    logic            walk_enable;
    logic            walk_parity;
    logic [15:0]     lms_h;
    logic [15:0]     lms_m;
    logic [15:0]     lms_l;
    logic            lms_parity;
    logic            lms_done;
    logic            lms_flag;
    logic            lms_code_we;
    logic [2:0]      cal_pin;
    logic [2:0]      walk_pin;
    logic [2:0]      lms_pin;
    logic [15:0]     cal_mon;
    logic [15:0]     walk_mon;
    logic [15:0]     lms_mon_word;

    // second stage of the byte's reset tree, kept apart in synthesis
    (* keep *) always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) rst_word_n <= 1'b0;
        else rst_word_n <= rst_word_sync_n;
    end

    (* keep *) always_ff @(posedge clk_half or negedge rst_n) begin
        if (!rst_n) rst_half_n <= 1'b0;
        else rst_half_n <= rst_half_sync_n;
    end

    initap_sequencer #(
        .CHECK_WORDS(CHECK_WORDS),
        .TIMEOUT_OFFSET(TIMEOUT_OFFSET),
        .TIMEOUT_ALIGN(TIMEOUT_ALIGN),
        .TIMEOUT_SCAN(TIMEOUT_SCAN),
        .TIMEOUT_PLACE(TIMEOUT_PLACE),
        .TIMEOUT_LMS(TIMEOUT_LMS),
        .TIMEOUT_REFINE(TIMEOUT_REFINE),
        .TIMEOUT_CHECK(TIMEOUT_CHECK)
    ) sequencer (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .train_start(train_start),
        .checker_lock(checker_lock),
        .cal_done(cal_done),
        .cal_flag(cal_flag),
        .align_found(align_found),
        .walk_done(walk_done),
        .walk_slot_free(walk_slot_free),
        .lms_done(lms_done),
        .lms_flag(lms_flag),
        .state(state),
        .first(first),
        .busy(busy),
        .done(done),
        .flag_trim(flag_trim),
        .flag_tap(flag_tap),
        .flag_timeout(flag_timeout),
        .timeout_state(timeout_state),
        .serving(serving),
        .served(served),
        .served_hot(served_hot),
        .starting(starting),
        .live(live),
        .walk_again(walk_again),
        .walk_place(walk_place)
    );

    assign cal_pin   = served[CAL];
    assign walk_pin  = served[WALK];
    assign lms_pin   = served[TRAIN];

    assign cal_hot   = served_hot[CAL];
    assign align_hot = served_hot[ALIGNER];
    assign walk_hot  = served_hot[WALK];
    assign lms_hot   = served_hot[TRAIN];

    // the served pins' words and codes, each through its unit's one-hot select
    always_comb begin
        walk_offset     = '0;
        lms_offset      = '0;
        align_m         = '0;
        cal_trims       = '0;
        walk_codes      = '0;
        walk_top        = '0;
        lms_levels_even = '0;
        lms_levels_odd  = '0;
        lms_tap1        = '0;
        lms_tap2        = '0;
        lms_h           = '0;
        lms_m           = '0;
        lms_l           = '0;
        for (int p = 0; p < 8; p++) begin
            if (walk_hot[p]) begin
                walk_offset = walk_offset | word_offset[p];
                walk_codes  = walk_codes | {coarse_odd[p], coarse_even[p]};
                walk_top    = walk_top | level_top[p];
            end
            if (lms_hot[p]) begin
                lms_offset      = lms_offset | word_offset[p];
                lms_levels_even = lms_levels_even | level_even[p];
                lms_levels_odd  = lms_levels_odd | level_odd[p];
                lms_tap1        = lms_tap1 | tap1[p];
                lms_tap2        = lms_tap2 | tap2[p];
                lms_h           = lms_h | aligned_h[p];
                lms_m           = lms_m | aligned_m[p];
                lms_l           = lms_l | aligned_l[p];
            end
            if (align_hot[p]) align_m = align_m | raw_m[p];
            if (cal_hot[p]) cal_trims = cal_trims | trim_cal[p];
        end
    end

    // pins from SCAN to REFINE, whose H, M and L level codes the walk unit keeps
    always_comb begin
        for (int p = 0; p < 8; p++) holding[p] = state[p] >= 4'd3 && state[p] <= 4'd6;
    end

    // the monitor of each unit's pin, deserialised and aligned here, not in every pin
    initap_monitor #(
        .ALIGN(1'b0)
    ) cal_monitor (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .pin(cal_pin),
        .rx_mon(rx_mon),
        .rotation(4'd0),
        .word(cal_mon)
    );

    initap_monitor walk_monitor (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .pin(walk_pin),
        .rx_mon(rx_mon),
        .rotation(walk_offset),
        .word(walk_mon)
    );

    initap_monitor lms_monitor (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .pin(lms_pin),
        .rx_mon(rx_mon),
        .rotation(lms_offset),
        .word(lms_mon_word)
    );

    // the words of each unit's pin, taken a word after the pin's own aligner as the units count them
    // (the LMS takes its own, with the symbols at its target level)
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            cal_m         <= '0;
            cal_mon_word  <= '0;
            walk_h        <= '0;
            walk_m        <= '0;
            walk_l        <= '0;
            walk_mon_word <= '0;
            walk_ref      <= '0;
            walk_enable   <= 1'b0;
            walk_parity   <= 1'b0;
            lms_parity    <= 1'b0;
        end else begin
            cal_m         <= '0;
            walk_h        <= '0;
            walk_m        <= '0;
            walk_l        <= '0;
            walk_ref      <= '0;
            walk_enable   <= 1'b0;
            for (int p = 0; p < 8; p++) begin
                if (cal_hot[p]) cal_m <= raw_m[p];
                if (walk_hot[p]) begin
                    walk_h      <= aligned_h[p];
                    walk_m      <= aligned_m[p];
                    walk_l      <= aligned_l[p];
                    walk_ref    <= reference_bits[p];
                    walk_enable <= reference_running[p];
                end
            end
            cal_mon_word     <= cal_mon;
            walk_mon_word    <= walk_mon;
            walk_parity      <= walk_offset[0];
            lms_parity       <= lms_offset[0];
        end
    end

    // offset calibration of M and the monitor
    initap_offset_cal #(
        .BATCH_WORDS(CAL_BATCH_WORDS),
        .SETTLE_WORDS(SETTLE_WORDS)
    ) offset_cal (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[CAL]),
        .active(serving[CAL]),
        .raw_m(cal_m),
        .raw_mon(cal_mon_word),
        .trim(cal_trims),
        .trim_we(cal_trim_we),
        .trim_code(cal_trim_code),
        .done(cal_done),
        .flag_trim(cal_flag)
    );

    // word alignment
    initap_word_align word_align (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[ALIGNER]),
        .active(serving[ALIGNER]),
        .raw_m(align_m),
        .send_marker(align_marker),
        .marker(marker),
        .rotation_we(align_offset_we),
        .rotation_code(align_offset_code),
        .latency_we(align_latency_we),
        .latency_code(align_latency_code),
        .found(align_found)
    );

    // level walks of SCAN and REFINE, and the placements of PLACE and REFINE
    initap_level_walk #(
        .SAMPLES(SCAN_SAMPLES),
        .SETTLE_WORDS(SETTLE_WORDS),
        .START_CODE(SCAN_START_CODE),
        .SPACING(SCAN_SPACING)
    ) level_walk (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[WALK]),
        .again(walk_again),
        .place(walk_place),
        .active(serving[WALK]),
        .pin(walk_pin),
        .holding(holding),
        .enable(walk_enable),
        .parity(walk_parity),
        .h(walk_h),
        .m(walk_m),
        .l(walk_l),
        .mon(walk_mon_word),
        .ref_bits(walk_ref),
        .codes(walk_codes),
        .top(walk_top),
        .code_we(walk_code_we),
        .code_value(walk_code_value),
        .level_clear(walk_level_clear),
        .level_we(walk_level_we),
        .level_value(walk_level_code),
        .done(walk_done),
        .slot_free(walk_slot_free)
    );

    // sign-sign LMS
    initap_lms #(
        .WINDOW(LMS_WINDOW),
        .FINE_WINDOW(LMS_FINE_WINDOW),
        .UPDATES(LMS_UPDATES),
        .FINE_UPDATES(LMS_FINE),
        .SETTLE_WORDS(SETTLE_WORDS),
        .PUSH(LMS_PUSH),
        .AVERAGE(LMS_AVERAGE),
        .MON_AVERAGE(LMS_MON_AVERAGE)
    ) lms (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[TRAIN]),
        .active(serving[TRAIN]),
        .parity(lms_parity),
        .h(lms_h),
        .m(lms_m),
        .l(lms_l),
        .mon(lms_mon_word),
        .levels_even(lms_levels_even),
        .levels_odd(lms_levels_odd),
        .w1(lms_tap1),
        .w2(lms_tap2),
        .code_we(lms_code_we),
        .w1_code(lms_w1_code),
        .w2_code(lms_w2_code),
        .mon_code(lms_mon_code),
        .done(lms_done),
        .flag_tap(lms_flag)
    );

    // each unit writes only the pin it serves; every write is registered here and lands a word later
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            trim_we      <= '0;
            trim_code    <= '0;
            offset_we    <= '0;
            offset_code  <= '0;
            latency_we   <= '0;
            latency_code <= '0;
            walk_we      <= '0;
            walk_code    <= '0;
            level_clear  <= '0;
            level_we     <= '0;
            level_code   <= '0;
            lms_we       <= '0;
            lms_mon      <= '0;
            lms_w1       <= '0;
            lms_w2       <= '0;
        end else begin
            trim_code    <= cal_trim_code;
            offset_code  <= align_offset_code;
            latency_code <= align_latency_code;
            walk_code    <= walk_code_value;
            level_code   <= walk_level_code;
            lms_mon      <= lms_mon_code;
            lms_w1       <= lms_w1_code;
            lms_w2       <= lms_w2_code;
            for (int p = 0; p < 8; p++) begin
                trim_we[p]     <= live[CAL] && cal_hot[p] && cal_trim_we;
                offset_we[p]   <= live[ALIGNER] && align_hot[p] && align_offset_we;
                latency_we[p]  <= live[ALIGNER] && align_hot[p] && align_latency_we;
                walk_we[p]     <= (live[WALK] && walk_hot[p]) ? walk_code_we : '0;
                level_clear[p] <= live[WALK] && walk_hot[p] && walk_level_clear;
                level_we[p]    <= (live[WALK] && walk_hot[p]) ? walk_level_we : '0;
                lms_we[p]      <= live[TRAIN] && lms_hot[p] && lms_code_we;
            end
        end
    end

    // the markers go out in the word the unit sends them, as the latency counts from there
    always_comb begin
        for (int p = 0; p < 8; p++) send_marker[p] = serving[ALIGNER] && align_hot[p] && align_marker;
    end

endmodule
