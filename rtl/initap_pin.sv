module initap_pin #(
    parameter int LOCK_WORDS = 8
) (
    input  logic                 clk_word,
    input  logic                 clk_half,
    input  logic                 rst_n,
    input  logic                 rst_word_sync_n,
    input  logic                 rst_half_sync_n,
    output logic [7:0]           tx_msb,
    output logic [7:0]           tx_lsb,
    output logic                 tx_hiz,
    input  logic [7:0]           rx_h,
    input  logic [7:0]           rx_m,
    input  logic [7:0]           rx_l,
    output logic                 mon_en,
    output logic [3:0][4:0]      trim_even,
    output logic [3:0][4:0]      trim_odd,
    output logic [3:0][5:0]      coarse_even,
    output logic [3:0][5:0]      coarse_odd,
    output logic [4:0]           tap1,
    output logic [4:0]           tap2,
    output logic [2:0]           tap3,
    output logic [2:0]           tap4,
    input  logic                 train_start,
    input  logic [1:0]           prbs_order,
    input  logic [31:0]          data_word,
    input  logic                 prbs_en,
    input  logic                 mission,
    input  logic                 taps34,
    input  logic [2:0]           reg_w3,
    input  logic [2:0]           reg_w4,
    output logic [31:0]          rx_word,
    output logic [31:0]          error_count,
    output logic                 checker_lock,
    output logic [3:0]           word_offset,
    output logic [4:0]           word_latency,
    output logic [3:0][5:0]      level_even,
    output logic [3:0][5:0]      level_odd,
    input  logic [3:0]           state,
    input  logic                 first,
    input  logic                 send_marker,
    input  logic [15:0]          marker,
    input  logic                 offset_we,
    input  logic                 latency_we,
    input  logic [3:0]           offset_code,
    input  logic [4:0]           latency_code,
    input  logic                 trim_we,
    input  logic [3:0][4:0]      trim_code,
    input  logic [7:0]           walk_we,
    input  logic [7:0][5:0]      walk_code,
    input  logic                 level_clear,
    input  logic [7:0]           level_we,
    input  logic [5:0]           level_code,
    input  logic                 lms_we,
    input  logic [1:0][5:0]      lms_mon,
    input  logic [4:0]           lms_w1,
    input  logic [4:0]           lms_w2,
    output logic [15:0]          halves_m,
    output logic [15:0]          raw_m,
    output logic [15:0]          aligned_h,
    output logic [15:0]          aligned_m,
    output logic [15:0]          aligned_l,
    output logic [31:0]          reference_bits,
    output logic                 reference_running,
    output logic [3:0][4:0]      trim_cal,
    output logic [1:0][5:0]      level_top
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] OFFSET = 4'd1;
    localparam logic [3:0] ALIGN = 4'd2;
    localparam logic [3:0] SCAN = 4'd3;
    localparam logic [3:0] CHECK = 4'd7;
    localparam logic [3:0] DONE = 4'd8;
    localparam logic [5:0] MIDDLE = 6'd32;
    localparam logic [4:0] TRIM_MIDDLE = 5'd16;

    logic            rst_word_n;
    logic            rst_half_n;
    logic            word_toggle;
    logic [15:0]     tx_msb_word;
    logic [15:0]     tx_lsb_word;
    logic [2:0][15:0] halves;
    logic [2:0][15:0] aligned;
    logic [1:0]      order;
    logic            reload;
    logic            reseed;
    logic [5:0]      reference_delay;
    logic            reference_load;
    logic [31:0]     tx_bits;
    logic [15:0]     prbs_msb;
    logic [15:0]     prbs_lsb;
    logic [15:0]     data_msb;
    logic [15:0]     data_lsb;
    logic [31:0]     reference_word;
    logic [15:0]     rx_lsb;
    logic            check_enable;
    logic            order_change;
    logic            taps34_on;
    logic [3:0][4:0] trim;

    // second stage of the byte's reset tree, one a domain
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) rst_word_n <= 1'b0;
        else rst_word_n <= rst_word_sync_n;
    end

    always_ff @(posedge clk_half or negedge rst_n) begin
        if (!rst_n) rst_half_n <= 1'b0;
        else rst_half_n <= rst_half_sync_n;
    end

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
            prbs_msb[i]               = tx_bits[2 * i];
            prbs_lsb[i]               = tx_bits[2 * i] ^ tx_bits[2 * i + 1];
            data_msb[i]               = data_word[2 * i + 1];
            data_lsb[i]               = data_word[2 * i + 1] ^ data_word[2 * i];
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
            if (state == OFFSET) begin
                tx_hiz      <= 1'b1;
                tx_msb_word <= '0;
                tx_lsb_word <= '0;
            end else if (state == ALIGN) begin
                tx_hiz      <= 1'b0;
                tx_msb_word <= send_marker ? marker : 16'h0000;
                tx_lsb_word <= send_marker ? marker : 16'h0000;
            end else if (state >= SCAN && state <= CHECK) begin
                tx_hiz      <= 1'b0;
                tx_msb_word <= prbs_msb;
                tx_lsb_word <= prbs_lsb;
            end else begin
                tx_hiz      <= !(prbs_en || mission);
                tx_msb_word <= prbs_en ? prbs_msb : (mission ? data_msb : 16'h0000);
                tx_lsb_word <= prbs_en ? prbs_lsb : (mission ? data_lsb : 16'h0000);
            end
        end
    end

    // receive path: M, H and L; the engine deserialises the monitor of the pins it serves
    initap_rx_deserial #(
        .LINES(3)
    ) rx_deserial (
        .clk_half(clk_half),
        .rst_half_n(rst_half_n),
        .rx({rx_l, rx_h, rx_m}),
        .halves(halves)
    );

    initap_aligner #(
        .LINES(3)
    ) aligner (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .rotation(word_offset),
        .halves(halves),
        .raw_first(raw_m),
        .aligned(aligned)
    );

    assign halves_m  = halves[0];
    assign aligned_m = aligned[0];
    assign aligned_h = aligned[1];
    assign aligned_l = aligned[2];

    // decode: MSB from M, LSB from H above M and from L below it
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            rx_lsb[i]          = aligned_m[i] ? aligned_h[i] : aligned_l[i];
            rx_word[2 * i + 1] = aligned_m[i];
            rx_word[2 * i]     = aligned_m[i] ^ rx_lsb[i];
        end
    end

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

    // codes: the middle from train_start, then as the engine writes them while it serves this pin
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            trim         <= {4{TRIM_MIDDLE}};
            coarse_even  <= {4{MIDDLE}};
            coarse_odd   <= {4{MIDDLE}};
            tap1         <= '0;
            tap2         <= '0;
            level_even   <= '0;
            level_odd    <= '0;
            word_offset  <= '0;
            word_latency <= '0;
        end else if (train_start) begin
            trim        <= {4{TRIM_MIDDLE}};
            coarse_even <= {4{MIDDLE}};
            coarse_odd  <= {4{MIDDLE}};
            tap1        <= '0;
            tap2        <= '0;
        end else begin
            if (trim_we) trim <= trim_code;
            for (int k = 0; k < 4; k++) begin
                if (walk_we[k]) coarse_even[k] <= walk_code[k];
                if (walk_we[4 + k]) coarse_odd[k] <= walk_code[4 + k];
            end
            if (lms_we) begin
                coarse_even[3] <= lms_mon[0];
                coarse_odd[3]  <= lms_mon[1];
                tap1           <= lms_w1;
                tap2           <= lms_w2;
            end
            if (level_clear) begin
                level_even <= '0;
                level_odd  <= '0;
            end
            for (int k = 0; k < 4; k++) begin
                if (level_we[k]) level_even[k] <= level_code;
                if (level_we[4 + k]) level_odd[k] <= level_code;
            end
            if (offset_we) word_offset <= offset_code;
            if (latency_we) word_latency <= latency_code;
        end
    end

    // taps 3 and 4 from the register block, off while the pad rests at vref
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) taps34_on <= 1'b0;
        else taps34_on <= taps34 && !train_start && state != OFFSET;
    end

    assign tap3 = taps34_on ? reg_w3 : '0;
    assign tap4 = taps34_on ? reg_w4 : '0;

    // offset calibration sets M and the monitor; H and L keep the middle trim
    assign trim_even   = {trim[1], TRIM_MIDDLE, trim[0], TRIM_MIDDLE};
    assign trim_odd    = {trim[3], TRIM_MIDDLE, trim[2], TRIM_MIDDLE};
    assign mon_en      = (state != IDLE) && (state != DONE);
    assign trim_cal    = trim;
    assign level_top   = {level_odd[3], level_even[3]};

endmodule
