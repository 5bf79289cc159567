module initap_byte #(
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
    parameter int LOCK_WORDS      = 8,
    parameter int TIMEOUT_OFFSET  = 640,
    parameter int TIMEOUT_ALIGN   = 256,
    parameter int TIMEOUT_SCAN    = 1536,
    parameter int TIMEOUT_PLACE   = 4,
    parameter int TIMEOUT_LMS     = 2048,
    parameter int TIMEOUT_REFINE  = 1536,
    parameter int TIMEOUT_CHECK   = 512
) (
    input  logic                 clk_word,
    input  logic                 clk_half,
    input  logic                 rst_n,
    output logic [7:0][7:0]      tx_msb,
    output logic [7:0][7:0]      tx_lsb,
    output logic [7:0]           tx_hiz,
    input  logic [7:0][7:0]      rx_h,
    input  logic [7:0][7:0]      rx_m,
    input  logic [7:0][7:0]      rx_l,
    input  logic [7:0][7:0]      rx_mon,
    output logic [7:0]           mon_en,
    output logic [7:0][3:0][4:0] trim_even,
    output logic [7:0][3:0][4:0] trim_odd,
    output logic [7:0][3:0][5:0] coarse_even,
    output logic [7:0][3:0][5:0] coarse_odd,
    output logic [7:0][4:0]      tap1,
    output logic [7:0][4:0]      tap2,
    output logic [7:0][2:0]      tap3,
    output logic [7:0][2:0]      tap4,
    input  logic [7:0][31:0]     data_word,
    output logic [7:0][31:0]     rx_word,
    input  logic [7:0]           reg_addr,
    input  logic [31:0]          reg_wdata,
    input  logic                 reg_write,
    output logic [31:0]          reg_rdata
);

    logic                      rst_word_n;
    logic                      rst_half_n;
    logic                      rst_regs_n;
    logic [7:0]                train_start;
    logic [1:0]                prbs_order;
    logic                      prbs_en;
    logic                      mission;
    logic                      taps34;
    logic [2:0]                reg_w3;
    logic [2:0]                reg_w4;
    logic [7:0]                done;
    logic [7:0]                busy;
    logic [7:0]                flag_trim;
    logic [7:0]                flag_tap;
    logic [7:0]                flag_timeout;
    logic [7:0]                checker_lock;
    logic [7:0][3:0]           state;
    logic [7:0]                first;
    logic [7:0][3:0]           word_offset;
    logic [7:0][4:0]           word_latency;
    logic [7:0][3:0]           timeout_state;
    logic [7:0][31:0]          error_count;
    logic [7:0][3:0][5:0]      level_even;
    logic [7:0][3:0][5:0]      level_odd;
    logic [7:0][15:0]          raw_m;
    logic [7:0][15:0]          aligned_h;
    logic [7:0][15:0]          aligned_m;
    logic [7:0][15:0]          aligned_l;
    logic [7:0][31:0]          reference_bits;
    logic [7:0]                reference_running;
    logic [7:0]                send_marker;
    logic [15:0]               marker;
    logic [7:0]                offset_we;
    logic [3:0]                offset_code;
    logic [7:0]                latency_we;
    logic [4:0]                latency_code;
    logic [7:0]                trim_we;
    logic [3:0][4:0]           trim_code;
    logic [7:0][7:0]           walk_we;
    logic [7:0][5:0]           walk_code;
    logic [7:0]                level_clear;
    logic [7:0][7:0]           level_we;
    logic [5:0]                level_code;
    logic [7:0]                lms_we;
    logic [1:0][5:0]           lms_mon;
    logic [4:0]                lms_w1;
    logic [4:0]                lms_w2;
    logic [7:0][3:0][4:0]      trim_cal;
    logic [7:0][1:0][5:0]      level_top;

    // one reset synchroniser a clock; each pin and the engine take a second stage
    initap_reset_sync sync_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    initap_reset_sync sync_half (.clk(clk_half), .rst_n(rst_n), .rst_sync_n(rst_half_n));

    // per pin: its codes, PRBS generators and checker, and serial stages
    for (genvar p = 0; p < 8; p++) begin : pin
        initap_pin #(
            .LOCK_WORDS(LOCK_WORDS)
        ) slice (
            .clk_word(clk_word),
            .clk_half(clk_half),
            .rst_n(rst_n),
            .rst_word_sync_n(rst_word_n),
            .rst_half_sync_n(rst_half_n),
            .tx_msb(tx_msb[p]),
            .tx_lsb(tx_lsb[p]),
            .tx_hiz(tx_hiz[p]),
            .rx_h(rx_h[p]),
            .rx_m(rx_m[p]),
            .rx_l(rx_l[p]),
            .mon_en(mon_en[p]),
            .trim_even(trim_even[p]),
            .trim_odd(trim_odd[p]),
            .coarse_even(coarse_even[p]),
            .coarse_odd(coarse_odd[p]),
            .tap1(tap1[p]),
            .tap2(tap2[p]),
            .tap3(tap3[p]),
            .tap4(tap4[p]),
            .train_start(train_start[p]),
            .prbs_order(prbs_order),
            .data_word(data_word[p]),
            .prbs_en(prbs_en),
            .mission(mission),
            .taps34(taps34),
            .reg_w3(reg_w3),
            .reg_w4(reg_w4),
            .rx_word(rx_word[p]),
            .error_count(error_count[p]),
            .checker_lock(checker_lock[p]),
            .word_offset(word_offset[p]),
            .word_latency(word_latency[p]),
            .level_even(level_even[p]),
            .level_odd(level_odd[p]),
            .state(state[p]),
            .first(first[p]),
            .send_marker(send_marker[p]),
            .marker(marker),
            .offset_we(offset_we[p]),
            .latency_we(latency_we[p]),
            .offset_code(offset_code),
            .latency_code(latency_code),
            .trim_we(trim_we[p]),
            .trim_code(trim_code),
            .walk_we(walk_we[p]),
            .walk_code(walk_code),
            .level_clear(level_clear[p]),
            .level_we(level_we[p]),
            .level_code(level_code),
            .lms_we(lms_we[p]),
            .lms_mon(lms_mon),
            .lms_w1(lms_w1),
            .lms_w2(lms_w2),
            .raw_m(raw_m[p]),
            .aligned_h(aligned_h[p]),
            .aligned_m(aligned_m[p]),
            .aligned_l(aligned_l[p]),
            .reference_bits(reference_bits[p]),
            .reference_running(reference_running[p]),
            .trim_cal(trim_cal[p]),
            .level_top(level_top[p])
        );
    end

    // one training engine for the byte
    initap_engine #(
        .SETTLE_WORDS(SETTLE_WORDS),
        .CAL_BATCH_WORDS(CAL_BATCH_WORDS),
        .SCAN_SAMPLES(SCAN_SAMPLES),
        .SCAN_START_CODE(SCAN_START_CODE),
        .SCAN_SPACING(SCAN_SPACING),
        .LMS_WINDOW(LMS_WINDOW),
        .LMS_FINE_WINDOW(LMS_FINE_WINDOW),
        .LMS_UPDATES(LMS_UPDATES),
        .LMS_FINE(LMS_FINE),
        .LMS_PUSH(LMS_PUSH),
        .LMS_AVERAGE(LMS_AVERAGE),
        .LMS_MON_AVERAGE(LMS_MON_AVERAGE),
        .CHECK_WORDS(CHECK_WORDS),
        .TIMEOUT_OFFSET(TIMEOUT_OFFSET),
        .TIMEOUT_ALIGN(TIMEOUT_ALIGN),
        .TIMEOUT_SCAN(TIMEOUT_SCAN),
        .TIMEOUT_PLACE(TIMEOUT_PLACE),
        .TIMEOUT_LMS(TIMEOUT_LMS),
        .TIMEOUT_REFINE(TIMEOUT_REFINE),
        .TIMEOUT_CHECK(TIMEOUT_CHECK)
    ) engine (
        .clk_word(clk_word),
        .clk_half(clk_half),
        .rst_n(rst_n),
        .rst_word_sync_n(rst_word_n),
        .rst_half_sync_n(rst_half_n),
        .train_start(train_start),
        .rx_mon(rx_mon),
        .raw_m(raw_m),
        .aligned_h(aligned_h),
        .aligned_m(aligned_m),
        .aligned_l(aligned_l),
        .reference_bits(reference_bits),
        .reference_running(reference_running),
        .word_offset(word_offset),
        .checker_lock(checker_lock),
        .trim_cal(trim_cal),
        .level_top(level_top),
        .coarse_even(coarse_even),
        .coarse_odd(coarse_odd),
        .level_even(level_even),
        .level_odd(level_odd),
        .tap1(tap1),
        .tap2(tap2),
        .state(state),
        .first(first),
        .busy(busy),
        .done(done),
        .flag_trim(flag_trim),
        .flag_tap(flag_tap),
        .flag_timeout(flag_timeout),
        .timeout_state(timeout_state),
        .send_marker(send_marker),
        .marker(marker),
        .offset_we(offset_we),
        .offset_code(offset_code),
        .latency_we(latency_we),
        .latency_code(latency_code),
        .trim_we(trim_we),
        .trim_code(trim_code),
        .walk_we(walk_we),
        .walk_code(walk_code),
        .level_clear(level_clear),
        .level_we(level_we),
        .level_code(level_code),
        .lms_we(lms_we),
        .lms_mon(lms_mon),
        .lms_w1(lms_w1),
        .lms_w2(lms_w2)
    );

    (* keep *) always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) rst_regs_n <= 1'b0;
        else rst_regs_n <= rst_word_n;
    end

    initap_regs regs (
        .clk(clk_word),
        .rst_n(rst_regs_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .train_start(train_start),
        .prbs_order(prbs_order),
        .prbs_en(prbs_en),
        .mission(mission),
        .taps34(taps34),
        .reg_w3(reg_w3),
        .reg_w4(reg_w4),
        .done(done),
        .busy(busy),
        .flag_trim(flag_trim),
        .flag_tap(flag_tap),
        .flag_timeout(flag_timeout),
        .checker_lock(checker_lock),
        .state(state),
        .word_offset(word_offset),
        .word_latency(word_latency),
        .timeout_state(timeout_state),
        .error_count(error_count),
        .rx_word(rx_word),
        .trim_even(trim_even),
        .trim_odd(trim_odd),
        .coarse_even(coarse_even),
        .coarse_odd(coarse_odd),
        .level_even(level_even),
        .level_odd(level_odd),
        .tap1(tap1),
        .tap2(tap2),
        .tap3(tap3),
        .tap4(tap4)
    );

endmodule
