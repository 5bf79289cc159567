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
    parameter int CHECK_WORDS     = 256,
    parameter int TIMEOUT_OFFSET  = 640,
    parameter int TIMEOUT_ALIGN   = 256,
    parameter int TIMEOUT_SCAN    = 1536,
    parameter int TIMEOUT_PLACE   = 4,
    parameter int TIMEOUT_LMS     = 2048,
    parameter int TIMEOUT_REFINE  = 768,
    parameter int TIMEOUT_CHECK   = 512
) (
    input  logic                      clk_word,
    input  logic                      clk_half,
    input  logic                      rst_n,
    input  logic                      rst_word_sync_n,
    input  logic                      rst_half_sync_n,
    input  logic [7:0]                train_start,
    input  logic [7:0][7:0]           rx_mon,
    input  logic [7:0][15:0]          halves_m,
    input  logic [7:0][15:0]          raw_m,
    input  logic [7:0][15:0]          aligned_h,
    input  logic [7:0][15:0]          aligned_m,
    input  logic [7:0][15:0]          aligned_l,
    input  logic [7:0][31:0]          reference_bits,
    input  logic [7:0]                reference_running,
    input  logic [7:0][3:0]           word_offset,
    input  logic [7:0][4:0]           word_latency,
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
    logic [3:0]      starting;
    logic [3:0]      live;
    logic            walk_again;
    logic            walk_place;
    logic [7:0]      holding;
    logic            cal_done;
    logic            cal_flag;
    logic            cal_trim_we;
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
    logic            lms_done;
    logic            lms_flag;
    logic            lms_code_we;
    logic [2:0]      cal_pin;
    logic [2:0]      align_pin;
    logic [2:0]      walk_pin;
    logic [2:0]      lms_pin;
    logic [15:0]     cal_mon;
    logic [15:0]     walk_mon;
    logic [15:0]     lms_mon_word;

    // second stage of the byte's reset tree
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) rst_word_n <= 1'b0;
        else rst_word_n <= rst_word_sync_n;
    end

    always_ff @(posedge clk_half or negedge rst_n) begin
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
        .starting(starting),
        .live(live),
        .walk_again(walk_again),
        .walk_place(walk_place)
    );

    assign cal_pin   = served[CAL];
    assign align_pin = served[ALIGNER];
    assign walk_pin  = served[WALK];
    assign lms_pin   = served[TRAIN];

    // the served pins' rotations
    assign walk_offset = word_offset[walk_pin];
    assign lms_offset  = word_offset[lms_pin];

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
        .rx(rx_mon[cal_pin]),
        .rotation(4'd0),
        .word(cal_mon)
    );

    initap_monitor walk_monitor (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .rx(rx_mon[walk_pin]),
        .rotation(walk_offset),
        .word(walk_mon)
    );

    initap_monitor lms_monitor (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .rx(rx_mon[lms_pin]),
        .rotation(lms_offset),
        .word(lms_mon_word)
    );

    // offset calibration of M and the monitor
    initap_offset_cal #(
        .BATCH_WORDS(CAL_BATCH_WORDS),
        .SETTLE_WORDS(SETTLE_WORDS)
    ) offset_cal (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[CAL]),
        .active(serving[CAL]),
        .raw_m(raw_m[cal_pin]),
        .raw_mon(cal_mon),
        .trim(trim_cal[cal_pin]),
        .trim_we(cal_trim_we),
        .trim_code(trim_code),
        .done(cal_done),
        .flag_trim(cal_flag)
    );

    // word alignment
    initap_word_align word_align (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[ALIGNER]),
        .active(serving[ALIGNER]),
        .halves_m(halves_m[align_pin]),
        .raw_m(raw_m[align_pin]),
        .aligned_m(aligned_m[align_pin]),
        .rotation(word_offset[align_pin]),
        .latency(word_latency[align_pin]),
        .send_marker(align_marker),
        .marker(marker),
        .rotation_we(align_offset_we),
        .rotation_code(offset_code),
        .latency_we(align_latency_we),
        .latency_code(latency_code),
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
        .enable(reference_running[walk_pin]),
        .parity(walk_offset[0]),
        .h(aligned_h[walk_pin]),
        .m(aligned_m[walk_pin]),
        .l(aligned_l[walk_pin]),
        .mon(walk_mon),
        .ref_bits(reference_bits[walk_pin]),
        .codes({coarse_odd[walk_pin], coarse_even[walk_pin]}),
        .top(level_top[walk_pin]),
        .code_we(walk_code_we),
        .code_value(walk_code),
        .level_clear(walk_level_clear),
        .level_we(walk_level_we),
        .level_value(level_code),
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
        .AVERAGE(LMS_AVERAGE)
    ) lms (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(starting[TRAIN]),
        .active(serving[TRAIN]),
        .parity(lms_offset[0]),
        .h(aligned_h[lms_pin]),
        .m(aligned_m[lms_pin]),
        .l(aligned_l[lms_pin]),
        .mon(lms_mon_word),
        .levels_even(level_even[lms_pin]),
        .levels_odd(level_odd[lms_pin]),
        .w1(tap1[lms_pin]),
        .w2(tap2[lms_pin]),
        .code_we(lms_code_we),
        .w1_code(lms_w1),
        .w2_code(lms_w2),
        .mon_code(lms_mon),
        .done(lms_done),
        .flag_tap(lms_flag)
    );

    // each unit writes only the pin it serves
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            trim_we[p]     = live[CAL] && cal_pin == 3'(p) && cal_trim_we;
            send_marker[p] = live[ALIGNER] && align_pin == 3'(p) && align_marker;
            offset_we[p]   = live[ALIGNER] && align_pin == 3'(p) && align_offset_we;
            latency_we[p]  = live[ALIGNER] && align_pin == 3'(p) && align_latency_we;
            walk_we[p]     = (live[WALK] && walk_pin == 3'(p)) ? walk_code_we : '0;
            level_clear[p] = live[WALK] && walk_pin == 3'(p) && walk_level_clear;
            level_we[p]    = (live[WALK] && walk_pin == 3'(p)) ? walk_level_we : '0;
            lms_we[p]      = live[TRAIN] && lms_pin == 3'(p) && lms_code_we;
        end
    end

endmodule
