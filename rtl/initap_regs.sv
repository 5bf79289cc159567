module initap_regs (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [7:0]           reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    // the control and dfe registers leave the other write bits unassigned
    input  logic [31:0]          reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic                 reg_write,
    output logic [31:0]          reg_rdata,
    output logic [7:0]           train_start,
    output logic [1:0]           prbs_order,
    output logic                 prbs_en,
    output logic                 mission,
    output logic                 taps34,
    output logic [2:0]           reg_w3,
    output logic [2:0]           reg_w4,
    input  logic [7:0]           done,
    input  logic [7:0]           busy,
    input  logic [7:0]           flag_trim,
    input  logic [7:0]           flag_tap,
    input  logic [7:0]           flag_timeout,
    input  logic [7:0]           checker_lock,
    input  logic [7:0][3:0]      state,
    input  logic [7:0][3:0]      word_offset,
    input  logic [7:0][4:0]      word_latency,
    input  logic [7:0][3:0]      timeout_state,
    input  logic [7:0][31:0]     error_count,
    input  logic [7:0][31:0]     rx_word,
    input  logic [7:0][3:0][4:0] trim_even,
    input  logic [7:0][3:0][4:0] trim_odd,
    input  logic [7:0][3:0][5:0] coarse_even,
    input  logic [7:0][3:0][5:0] coarse_odd,
    input  logic [7:0][3:0][5:0] level_even,
    input  logic [7:0][3:0][5:0] level_odd,
    input  logic [7:0][4:0]      tap1,
    input  logic [7:0][4:0]      tap2,
    input  logic [7:0][2:0]      tap3,
    input  logic [7:0][2:0]      tap4
);

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] SUMMARY = 8'h01;
    localparam logic [7:0] VERSION = 8'h02;
    localparam logic [7:0] DFE = 8'h03;
    localparam logic [31:0] VERSION_VALUE = 32'h0001_0100;

    logic [31:0] read_value;
    logic [2:0]  pin;
    logic [2:0]  field;
    logic [2:0]  code_pin;

    function automatic logic [31:0] fives(input logic [3:0][4:0] code);
        return {3'd0, code[3], 3'd0, code[2], 3'd0, code[1], 3'd0, code[0]};
    endfunction

    function automatic logic [31:0] sixes(input logic [3:0][5:0] code);
        return {2'd0, code[3], 2'd0, code[2], 2'd0, code[1], 2'd0, code[0]};
    endfunction

    assign pin   = reg_addr[2:0];
    assign field = reg_addr[2:0];
    assign code_pin = reg_addr[5:3] + 3'd4;

    // read multiplexer
    always_comb begin
        read_value = '0;
        if (reg_addr == CONTROL) begin
            read_value = {14'd0, mission, prbs_en, 2'd0, prbs_order, 12'd0};
        end else if (reg_addr == SUMMARY) begin
            read_value = {flag_trim | flag_tap | flag_timeout, checker_lock, busy, done};
        end else if (reg_addr == VERSION) begin
            read_value = VERSION_VALUE;
        end else if (reg_addr == DFE) begin
            read_value = {5'd0, reg_w4, 5'd0, reg_w3, 15'd0, taps34};
        end else if (reg_addr[7:3] == 5'h02) begin
            read_value = {4'd0, timeout_state[pin], 3'd0, word_latency[pin], word_offset[pin], state[pin],
                          2'd0, checker_lock[pin], flag_timeout[pin], flag_tap[pin], flag_trim[pin], busy[pin], done[pin]};
        end else if (reg_addr[7:3] == 5'h03) begin
            read_value = error_count[pin];
        end else if (reg_addr >= 8'h20 && reg_addr < 8'h60) begin
            case (field)
                3'd0:    read_value = fives(trim_even[code_pin]);
                3'd1:    read_value = fives(trim_odd[code_pin]);
                3'd2:    read_value = sixes(coarse_even[code_pin]);
                3'd3:    read_value = sixes(coarse_odd[code_pin]);
                3'd4:    read_value = {5'd0, tap4[code_pin], 5'd0, tap3[code_pin], 3'd0, tap2[code_pin], 3'd0,
                                       tap1[code_pin]};
                3'd5:    read_value = sixes(level_even[code_pin]);
                3'd6:    read_value = sixes(level_odd[code_pin]);
                default: read_value = '0;
            endcase
        end else if (reg_addr[7:3] == 5'h0c) begin
            read_value = rx_word[pin];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata   <= '0;
            train_start <= '0;
            prbs_order  <= '0;
            prbs_en     <= 1'b0;
            mission     <= 1'b0;
            taps34      <= 1'b0;
            reg_w3      <= '0;
            reg_w4      <= '0;
        end else begin
            reg_rdata   <= read_value;
            train_start <= '0;
            if (reg_write && reg_addr == CONTROL) begin
                train_start <= reg_wdata[7:0] | {8{reg_wdata[8]}};
                prbs_order  <= reg_wdata[13:12];
                prbs_en     <= reg_wdata[16];
                mission     <= reg_wdata[17];
            end
            if (reg_write && reg_addr == DFE) begin
                taps34 <= reg_wdata[0];
                reg_w3 <= reg_wdata[18:16];
                reg_w4 <= reg_wdata[26:24];
            end
        end
    end

endmodule
