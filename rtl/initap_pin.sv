module initap_pin #(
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
    parameter int LOCK_WORDS      = 8,
    parameter int TIMEOUT_OFFSET  = 640,
    parameter int TIMEOUT_ALIGN   = 256,
    parameter int TIMEOUT_SCAN    = 1536,
    parameter int TIMEOUT_PLACE   = 4,
    parameter int TIMEOUT_LMS     = 2048,
    parameter int TIMEOUT_REFINE  = 768,
    parameter int TIMEOUT_CHECK   = 512
) (
    input  logic            clk_word,
    input  logic            clk_half,
    input  logic            rst_n,
    output logic [7:0]      tx_msb,
    output logic [7:0]      tx_lsb,
    output logic            tx_hiz,
    input  logic [7:0]      rx_h,
    input  logic [7:0]      rx_m,
    input  logic [7:0]      rx_l,
    input  logic [7:0]      rx_mon,
    output logic            mon_en,
    output logic [3:0][4:0] trim_even,
    output logic [3:0][4:0] trim_odd,
    output logic [3:0][5:0] coarse_even,
    output logic [3:0][5:0] coarse_odd,
    output logic [4:0]      tap1,
    output logic [4:0]      tap2,
    output logic [2:0]      tap3,
    output logic [2:0]      tap4,
    input  logic            train_start,
    input  logic [1:0]      prbs_order,
    input  logic [31:0]     data_word,
    input  logic            prbs_en,
    input  logic            mission,
    input  logic            taps34,
    input  logic [2:0]      reg_w3,
    input  logic [2:0]      reg_w4,
    output logic [31:0]     rx_word,
    output logic            done,
    output logic            busy,
    output logic            flag_trim,
    output logic            flag_tap,
    output logic            flag_timeout,
    output logic [3:0]      state,
    output logic [31:0]     error_count,
    output logic            checker_lock,
    output logic [3:0]      word_offset,
    output logic [4:0]      word_latency,
    output logic [3:0]      timeout_state,
    output logic [3:0][5:0] level_even,
    output logic [3:0][5:0] level_odd
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] OFFSET = 4'd1;
    localparam logic [3:0] ALIGN = 4'd2;
    localparam logic [3:0] SCAN = 4'd3;
    localparam logic [3:0] PLACE = 4'd4;
    localparam logic [3:0] LMS = 4'd5;
    localparam logic [3:0] REFINE = 4'd6;
    localparam logic [3:0] CHECK = 4'd7;
    localparam logic [3:0] DONE = 4'd8;
    localparam logic [5:0] MIDDLE = 6'd32;
    localparam logic [4:0] TRIM_MIDDLE = 5'd16;

    logic        rst_word_n;
    logic        rst_half_n;
    logic        word_toggle;
    logic [15:0] tx_msb_word;
    logic [15:0] tx_lsb_word;
    logic [15:0] raw_h;
    logic [15:0] raw_m;
    logic [15:0] raw_l;
    logic [15:0] raw_mon;
    logic [15:0] prev_m;
    logic [15:0] aligned_h;
    logic [15:0] aligned_m;
    logic [15:0] aligned_l;
    logic [15:0] aligned_mon;
    logic        first;
    logic        send_marker;
    logic [15:0] marker;
    logic        align_found;
    logic        cal_done;
    logic        cal_flag;
    logic [1:0][4:0] cal_trim_even;
    logic [1:0][4:0] cal_trim_odd;
    logic [1:0]  order;
    logic        reload;
    logic        reseed;
    logic [5:0]  reference_delay;
    logic        reference_load;
    logic        reference_running;
    logic [31:0] tx_bits;
    logic [31:0] reference_bits;
    logic [15:0] prbs_msb;
    logic [15:0] prbs_lsb;
    logic [15:0] data_msb;
    logic [15:0] data_lsb;
    logic [15:0] reference_msb;
    logic [15:0] reference_lsb;
    logic [31:0] reference_word;
    logic [15:0] rx_lsb;
    logic [5:0]  walk_code_even;
    logic [5:0]  walk_code_odd;
    logic        walk_done_even;
    logic        walk_done_odd;
    logic [2:0][5:0] line_code_even;
    logic [2:0][5:0] line_code_odd;
    logic [2:0][5:0] line_middle_even;
    logic [2:0][5:0] line_middle_odd;
    logic [5:0]      line_walks_done;
    logic [15:0]     right;
    logic [1:0]      right_tail;
    logic [16:0]     right_history;
    logic [15:0]     usable;
    logic        scan_enable;
    logic [4:0]  lms_w1;
    logic [4:0]  lms_w2;
    logic [5:0]  lms_mon_even;
    logic [5:0]  lms_mon_odd;
    logic        lms_done;
    logic        lms_flag;
    logic        check_enable;
    logic [2:0][5:0] line_even;
    logic [2:0][5:0] line_odd;
    logic [5:0]  mon_code_even;
    logic [5:0]  mon_code_odd;
    logic        order_change;
    logic        taps34_on;

    // midpoint to nearest, ties to even
    function automatic logic [5:0] middle_of(input logic [5:0] lower, input logic [5:0] upper);
        logic [6:0] sum;
        logic [5:0] half;
        sum  = 7'(lower) + 7'(upper);
        half = sum[6:1];
        return half + 6'(sum[0] & half[0]);
    endfunction

    initap_reset_sync sync_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    initap_reset_sync sync_half (.clk(clk_half), .rst_n(rst_n), .rst_sync_n(rst_half_n));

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
        .cal_done(cal_done),
        .align_found(align_found),
        .scan_done(walk_done_even && walk_done_odd && (&line_walks_done)),
        .lms_done(lms_done),
        .refine_done(&line_walks_done),
        .checker_lock(checker_lock),
        .state(state),
        .first(first),
        .busy(busy),
        .done(done),
        .flag_timeout(flag_timeout),
        .timeout_state(timeout_state)
    );

    // transmit path
    initap_tx_serial tx_serial (
        .clk_half(clk_half),
        .rst_n(rst_half_n),
        .word_toggle(word_toggle),
        .msb_word(tx_msb_word),
        .lsb_word(tx_lsb_word),
        .tx_msb(tx_msb),
        .tx_lsb(tx_lsb)
    );

    initap_prbs_gen tx_prbs (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .load(reseed),
        .order(order),
        .bits(tx_bits)
    );

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            prbs_msb[i]      = tx_bits[2 * i];
            prbs_lsb[i]      = tx_bits[2 * i] ^ tx_bits[2 * i + 1];
            data_msb[i]      = data_word[2 * i + 1];
            data_lsb[i]      = data_word[2 * i + 1] ^ data_word[2 * i];
            reference_msb[i] = reference_bits[2 * i];
            reference_lsb[i] = reference_bits[2 * i] ^ reference_bits[2 * i + 1];
            reference_word[2 * i + 1] = reference_bits[2 * i];
            reference_word[2 * i]     = reference_bits[2 * i + 1];
        end
    end

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            word_toggle <= 1'b0;
            tx_hiz      <= 1'b1;
            tx_msb_word <= '0;
            tx_lsb_word <= '0;
        end else if (train_start) begin
            word_toggle <= !word_toggle;
            tx_hiz      <= 1'b1;
            tx_msb_word <= '0;
            tx_lsb_word <= '0;
        end else begin
            word_toggle <= !word_toggle;
            case (state)
                OFFSET: begin
                    tx_hiz      <= 1'b1;
                    tx_msb_word <= '0;
                    tx_lsb_word <= '0;
                end
                ALIGN: begin
                    tx_hiz      <= 1'b0;
                    tx_msb_word <= send_marker ? marker : 16'h0000;
                    tx_lsb_word <= send_marker ? marker : 16'h0000;
                end
                SCAN, PLACE, LMS, REFINE, CHECK: begin
                    tx_hiz      <= 1'b0;
                    tx_msb_word <= prbs_msb;
                    tx_lsb_word <= prbs_lsb;
                end
                default: begin
                    tx_hiz      <= !(prbs_en || mission);
                    tx_msb_word <= prbs_en ? prbs_msb : (mission ? data_msb : 16'h0000);
                    tx_lsb_word <= prbs_en ? prbs_lsb : (mission ? data_lsb : 16'h0000);
                end
            endcase
        end
    end

    // receive path
    initap_rx_deserial rx_deserial (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .rx_h(rx_h),
        .rx_m(rx_m),
        .rx_l(rx_l),
        .rx_mon(rx_mon),
        .raw_h(raw_h),
        .raw_m(raw_m),
        .raw_l(raw_l),
        .raw_mon(raw_mon)
    );

    initap_aligner aligner (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .rotation(word_offset),
        .raw_h(raw_h),
        .raw_m(raw_m),
        .raw_l(raw_l),
        .raw_mon(raw_mon),
        .prev_m(prev_m),
        .aligned_h(aligned_h),
        .aligned_m(aligned_m),
        .aligned_l(aligned_l),
        .aligned_mon(aligned_mon)
    );

    // decode: MSB from M, LSB from H above M and from L below it
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            rx_lsb[i]          = aligned_m[i] ? aligned_h[i] : aligned_l[i];
            rx_word[2 * i + 1] = aligned_m[i];
            rx_word[2 * i]     = aligned_m[i] ^ rx_lsb[i];
        end
    end

    // offset calibration of m and the monitor; h and l keep the middle trim
    initap_offset_cal #(
        .BATCH_WORDS(CAL_BATCH_WORDS),
        .SETTLE_WORDS(SETTLE_WORDS)
    ) offset_cal (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(state == OFFSET && first),
        .active(state == OFFSET),
        .raw_m(raw_m),
        .raw_mon(raw_mon),
        .trim_even(cal_trim_even),
        .trim_odd(cal_trim_odd),
        .done(cal_done),
        .flag_trim(cal_flag)
    );

    assign trim_even = {cal_trim_even[1], TRIM_MIDDLE, cal_trim_even[0], TRIM_MIDDLE};
    assign trim_odd  = {cal_trim_odd[1], TRIM_MIDDLE, cal_trim_odd[0], TRIM_MIDDLE};

    // word alignment
    initap_word_align word_align (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(state == ALIGN && first),
        .active(state == ALIGN),
        .raw_m(raw_m),
        .prev_m(prev_m),
        .aligned_m(aligned_m),
        .send_marker(send_marker),
        .marker(marker),
        .rotation(word_offset),
        .latency(word_latency),
        .found(align_found)
    );

    // reference generator, started one latency after the transmit one
    assign order_change   = (state == IDLE || state == DONE) && (prbs_order != order);
    assign reseed         = reload || (state == SCAN && first);
    assign reference_load = (reference_delay == 6'd1);

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            order             <= '0;
            reload            <= 1'b0;
            reference_delay   <= '0;
            reference_running <= 1'b0;
        end else begin
            reload <= order_change;
            if (train_start || order_change) order <= prbs_order;
            if (train_start || order_change) begin
                reference_delay   <= '0;
                reference_running <= 1'b0;
            end else if (reseed) begin
                reference_delay   <= 6'(word_latency) + 6'd1;
                reference_running <= 1'b0;
            end else if (reference_delay != 6'd0) begin
                reference_delay <= reference_delay - 6'd1;
                if (reference_load) reference_running <= 1'b1;
            end
        end
    end

    initap_prbs_gen reference_prbs (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .load(reference_load),
        .order(order),
        .bits(reference_bits)
    );

    // level scan, one walk a phase
    assign scan_enable = (state == SCAN || state == REFINE) && reference_running;

    initap_level_walk #(
        .SAMPLES(SCAN_SAMPLES),
        .SETTLE_WORDS(SETTLE_WORDS),
        .START_CODE(SCAN_START_CODE),
        .SPACING(SCAN_SPACING),
        .PHASE(1'b0)
    ) walk_even (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(state == SCAN && first),
        .again(1'b0),
        .enable(scan_enable),
        .parity(word_offset[0]),
        .decisions(aligned_mon),
        .usable(16'hffff),
        .ref_msb(reference_msb),
        .ref_lsb(reference_lsb),
        .code(walk_code_even),
        .levels(level_even),
        .done(walk_done_even)
    );

    initap_level_walk #(
        .SAMPLES(SCAN_SAMPLES),
        .SETTLE_WORDS(SETTLE_WORDS),
        .START_CODE(SCAN_START_CODE),
        .SPACING(SCAN_SPACING),
        .PHASE(1'b1)
    ) walk_odd (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(state == SCAN && first),
        .again(1'b0),
        .enable(scan_enable),
        .parity(word_offset[0]),
        .decisions(aligned_mon),
        .usable(16'hffff),
        .ref_msb(reference_msb),
        .ref_lsb(reference_lsb),
        .code(walk_code_odd),
        .levels(level_odd),
        .done(walk_done_odd)
    );

    // in REFINE only symbols whose two previous symbols were decided right, so the taps were right
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            right[i] = ({1'b0, aligned_h[i]} + {1'b0, aligned_m[i]} + {1'b0, aligned_l[i]})
                       == {reference_msb[i], reference_lsb[i]};
        end
    end

    assign right_history = {right[14:0], right_tail};
    assign usable        = (state == REFINE) ? right_history[16:1] & right_history[15:0] : 16'hffff;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) right_tail <= '0;
        else right_tail <= right[15:14];
    end

    // each H, M and L line's own levels: in SCAN from fixed starts, in REFINE again from its codes
    for (genvar n = 0; n < 3; n++) begin : line_walk
        localparam int LOWER = 2 - n;
        logic [LOWER+1:LOWER][5:0] found_even;
        logic [LOWER+1:LOWER][5:0] found_odd;
        logic [15:0]               line_decisions;
        logic [5:0]                code_even;
        logic [5:0]                code_odd;
        logic                      done_even;
        logic                      done_odd;

        assign line_decisions = (n == 0) ? aligned_h : ((n == 1) ? aligned_m : aligned_l);

        initap_level_walk #(
            .SAMPLES(SCAN_SAMPLES),
            .SETTLE_WORDS(SETTLE_WORDS),
            .START_CODE(SCAN_START_CODE + SCAN_SPACING),
            .SPACING(SCAN_SPACING),
            .FIRST_LEVEL(LOWER),
            .LAST_LEVEL(LOWER + 1),
            .PHASE(1'b0)
        ) walk_even (
            .clk(clk_word),
            .rst_n(rst_word_n),
            .start((state == SCAN || state == REFINE) && first),
            .again(state == REFINE),
            .enable(scan_enable),
            .parity(word_offset[0]),
            .decisions(line_decisions),
            .usable(usable),
            .ref_msb(reference_msb),
            .ref_lsb(reference_lsb),
            .code(code_even),
            .levels(found_even),
            .done(done_even)
        );

        initap_level_walk #(
            .SAMPLES(SCAN_SAMPLES),
            .SETTLE_WORDS(SETTLE_WORDS),
            .START_CODE(SCAN_START_CODE + SCAN_SPACING),
            .SPACING(SCAN_SPACING),
            .FIRST_LEVEL(LOWER),
            .LAST_LEVEL(LOWER + 1),
            .PHASE(1'b1)
        ) walk_odd (
            .clk(clk_word),
            .rst_n(rst_word_n),
            .start((state == SCAN || state == REFINE) && first),
            .again(state == REFINE),
            .enable(scan_enable),
            .parity(word_offset[0]),
            .decisions(line_decisions),
            .usable(usable),
            .ref_msb(reference_msb),
            .ref_lsb(reference_lsb),
            .code(code_odd),
            .levels(found_odd),
            .done(done_odd)
        );

        assign line_code_even[n]      = code_even;
        assign line_code_odd[n]       = code_odd;
        assign line_walks_done[n]     = done_even;
        assign line_walks_done[3 + n] = done_odd;
        assign line_middle_even[n]    = middle_of(found_even[LOWER], found_even[LOWER + 1]);
        assign line_middle_odd[n]     = middle_of(found_odd[LOWER], found_odd[LOWER + 1]);
    end

    // sign-sign lms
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
        .start(state == LMS && first),
        .active(state == LMS),
        .parity(word_offset[0]),
        .h(aligned_h),
        .m(aligned_m),
        .l(aligned_l),
        .mon(aligned_mon),
        .levels_even(level_even),
        .levels_odd(level_odd),
        .w1(lms_w1),
        .w2(lms_w2),
        .mon_even(lms_mon_even),
        .mon_odd(lms_mon_odd),
        .done(lms_done),
        .flag_tap(lms_flag)
    );

    // checker
    assign check_enable = reference_running && (state == CHECK || (state == DONE && prbs_en));

    initap_checker #(
        .LOCK_WORDS(LOCK_WORDS)
    ) prbs_checker (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .enable(check_enable),
        .received(rx_word),
        .expected(reference_word),
        .error_count(error_count),
        .lock(checker_lock)
    );

    // codes to the receiver, frozen outside the state that sets them
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            line_even     <= {3{MIDDLE}};
            line_odd      <= {3{MIDDLE}};
            mon_code_even <= MIDDLE;
            mon_code_odd  <= MIDDLE;
            tap1          <= '0;
            tap2          <= '0;
            flag_trim     <= 1'b0;
            flag_tap      <= 1'b0;
        end else begin
            if (train_start) begin
                flag_trim <= 1'b0;
                flag_tap  <= 1'b0;
            end else begin
                if (state == OFFSET && !first && cal_flag) flag_trim <= 1'b1;
                if (state == LMS && !first && lms_flag) flag_tap <= 1'b1;
            end

            case (state)
                OFFSET: begin
                    line_even     <= {3{MIDDLE}};
                    line_odd      <= {3{MIDDLE}};
                    mon_code_even <= MIDDLE;
                    mon_code_odd  <= MIDDLE;
                    tap1          <= '0;
                    tap2          <= '0;
                end
                SCAN: begin
                    if (!first) begin
                        line_even     <= line_code_even;
                        line_odd      <= line_code_odd;
                        mon_code_even <= walk_code_even;
                        mon_code_odd  <= walk_code_odd;
                    end
                end
                PLACE: begin
                    if (first) begin
                        line_even     <= line_middle_even;
                        line_odd      <= line_middle_odd;
                        mon_code_even <= level_even[3];
                        mon_code_odd  <= level_odd[3];
                    end
                end
                LMS: begin
                    if (!first) begin
                        mon_code_even <= lms_mon_even;
                        mon_code_odd  <= lms_mon_odd;
                        tap1          <= lms_w1;
                        tap2          <= lms_w2;
                    end
                end
                REFINE: begin
                    if (!first && (&line_walks_done)) begin
                        line_even <= line_middle_even;
                        line_odd  <= line_middle_odd;
                    end else if (!first) begin
                        line_even <= line_code_even;
                        line_odd  <= line_code_odd;
                    end
                end
                default: begin
                end
            endcase
        end
    end

    // taps 3 and 4 from the register block, off while the pad rests at vref
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) taps34_on <= 1'b0;
        else taps34_on <= taps34 && !train_start && state != OFFSET;
    end

    assign tap3 = taps34_on ? reg_w3 : '0;
    assign tap4 = taps34_on ? reg_w4 : '0;

    assign coarse_even = {mon_code_even, line_even[2], line_even[1], line_even[0]};
    assign coarse_odd  = {mon_code_odd, line_odd[2], line_odd[1], line_odd[0]};
    assign mon_en      = busy;

endmodule
