module initap_sequencer #(
    parameter int CHECK_WORDS    = 256,
    parameter int TIMEOUT_OFFSET = 640,
    parameter int TIMEOUT_ALIGN  = 256,
    parameter int TIMEOUT_SCAN   = 1536,
    parameter int TIMEOUT_PLACE  = 4,
    parameter int TIMEOUT_LMS    = 2048,
    parameter int TIMEOUT_REFINE = 768,
    parameter int TIMEOUT_CHECK  = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       train_start,
    input  logic       cal_done,
    input  logic       align_found,
    input  logic       scan_done,
    input  logic       lms_done,
    input  logic       refine_done,
    input  logic       checker_lock,
    output logic [3:0] state,
    output logic       first,
    output logic       busy,
    output logic       done,
    output logic       flag_timeout,
    output logic [3:0] timeout_state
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

    logic [15:0] words;
    logic [15:0] limit;
    logic [15:0] checked;
    logic        finished;
    logic [3:0]  next;

    always_comb begin
        case (state)
            OFFSET:  begin limit = 16'(TIMEOUT_OFFSET); finished = cal_done;    next = ALIGN; end
            ALIGN:   begin limit = 16'(TIMEOUT_ALIGN);  finished = align_found; next = SCAN;  end
            SCAN:    begin limit = 16'(TIMEOUT_SCAN);   finished = scan_done;   next = PLACE; end
            PLACE:   begin limit = 16'(TIMEOUT_PLACE);  finished = 1'b1;        next = LMS;   end
            LMS:     begin limit = 16'(TIMEOUT_LMS);    finished = lms_done;    next = REFINE; end
            REFINE:  begin limit = 16'(TIMEOUT_REFINE); finished = refine_done; next = CHECK; end
            CHECK:   begin
                limit    = 16'(TIMEOUT_CHECK);
                finished = checker_lock && (checked == 16'(CHECK_WORDS - 1));
                next     = DONE;
            end
            default: begin limit = 16'hffff; finished = 1'b0; next = state; end
        endcase
    end

    assign busy = (state != IDLE) && (state != DONE);
    assign done = (state == DONE);

    // each state's own time-out ends training at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            first         <= 1'b0;
            words         <= '0;
            checked       <= '0;
            flag_timeout  <= 1'b0;
            timeout_state <= '0;
        end else if (train_start) begin
            state         <= OFFSET;
            first         <= 1'b1;
            words         <= '0;
            checked       <= '0;
            flag_timeout  <= 1'b0;
            timeout_state <= '0;
        end else begin
            first <= 1'b0;
            if (busy) begin
                words <= words + 16'd1;
                if (state == CHECK && checker_lock) checked <= checked + 16'd1;
                if (finished && !first) begin
                    state   <= next;
                    first   <= 1'b1;
                    words   <= '0;
                    checked <= '0;
                end else if (words == limit - 16'd1) begin
                    state         <= DONE;
                    first         <= 1'b1;
                    flag_timeout  <= 1'b1;
                    timeout_state <= state;
                end
            end
        end
    end

endmodule
