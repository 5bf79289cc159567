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
    input  logic            clk,
    input  logic            rst_n,
    input  logic [7:0]      train_start,
    input  logic [7:0]      checker_lock,
    input  logic            cal_done,
    input  logic            cal_flag,
    input  logic            align_found,
    input  logic            walk_done,
    input  logic            walk_slot_free,
    input  logic            lms_done,
    input  logic            lms_flag,
    output logic [7:0][3:0] state,
    output logic [7:0]      first,
    output logic [7:0]      busy,
    output logic [7:0]      done,
    output logic [7:0]      flag_trim,
    output logic [7:0]      flag_tap,
    output logic [7:0]      flag_timeout,
    output logic [7:0][3:0] timeout_state,
    output logic [3:0]      serving,
    output logic [3:0][2:0] served,
    output logic [3:0]      starting,
    output logic [3:0]      live,
    output logic            walk_again,
    output logic            walk_place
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

    // units: offset calibration, word alignment, level walk (SCAN, PLACE, REFINE), LMS, check
    localparam int UNITS = 5;
    localparam int CAL_UNIT = 0;
    localparam int ALIGN_UNIT = 1;
    localparam int WALK_UNIT = 2;
    localparam int LMS_UNIT = 3;
    localparam int CHECK_UNIT = 4;

    function automatic int largest(input int a, input int b);
        return (a > b) ? a : b;
    endfunction

    localparam int LONGEST = largest(largest(largest(TIMEOUT_OFFSET, TIMEOUT_ALIGN), largest(TIMEOUT_SCAN, TIMEOUT_PLACE)),
                                     largest(largest(TIMEOUT_LMS, TIMEOUT_REFINE), TIMEOUT_CHECK));
    localparam int WORDS = $clog2(LONGEST + 1);
    localparam int CHECKED = $clog2(CHECK_WORDS);

    logic [UNITS-1:0]            active;
    logic [UNITS-1:0][2:0]       pin;
    logic [UNITS-1:0]            start;
    logic [UNITS-1:0][WORDS-1:0] words;
    logic [UNITS-1:0]            near;
    logic [UNITS-1:0]            finished;
    logic [UNITS-1:0][3:0]       at;
    logic [UNITS-1:0][WORDS-1:0] limit;
    logic [UNITS-1:0][7:0]       waiting;
    logic [UNITS-1:0][2:0]       pick;
    logic [CHECKED-1:0]          checked;
    logic [7:0]                  scan_waiting;
    logic [7:0]                  refine_waiting;

    function automatic logic [3:0] next_of(input logic [3:0] now);
        case (now)
            OFFSET:  return ALIGN;
            ALIGN:   return SCAN;
            SCAN:    return PLACE;
            PLACE:   return LMS;
            LMS:     return REFINE;
            REFINE:  return CHECK;
            default: return DONE;
        endcase
    endfunction

    // each state's own time-out, in words of service
    function automatic logic [WORDS-1:0] limit_of(input logic [3:0] now);
        case (now)
            OFFSET:  return WORDS'(TIMEOUT_OFFSET);
            ALIGN:   return WORDS'(TIMEOUT_ALIGN);
            SCAN:    return WORDS'(TIMEOUT_SCAN);
            PLACE:   return WORDS'(TIMEOUT_PLACE);
            LMS:     return WORDS'(TIMEOUT_LMS);
            REFINE:  return WORDS'(TIMEOUT_REFINE);
            default: return WORDS'(TIMEOUT_CHECK);
        endcase
    endfunction

    function automatic logic [2:0] lowest(input logic [7:0] pins);
        logic [2:0] index;
        index = 3'd0;
        for (int p = 7; p >= 0; p--) if (pins[p]) index = 3'(p);
        return index;
    endfunction

    // pins waiting for each unit; the walk unit takes a pin to REFINE before one to SCAN
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            waiting[CAL_UNIT][p]   = state[p] == OFFSET && !train_start[p];
            waiting[ALIGN_UNIT][p] = state[p] == ALIGN && !train_start[p];
            scan_waiting[p]        = state[p] == SCAN && walk_slot_free && !train_start[p];
            refine_waiting[p]      = state[p] == REFINE && !train_start[p];
            waiting[LMS_UNIT][p]   = state[p] == LMS && !train_start[p];
            waiting[CHECK_UNIT][p] = state[p] == CHECK && !train_start[p];
        end
        waiting[WALK_UNIT] = (|refine_waiting) ? refine_waiting : scan_waiting;
        for (int u = 0; u < UNITS; u++) begin
            pick[u]  = lowest(waiting[u]);
            at[u]    = state[pin[u]];
            limit[u] = limit_of(at[u]);
        end
    end

    assign finished[CAL_UNIT]   = cal_done;
    assign finished[ALIGN_UNIT] = align_found;
    assign finished[WALK_UNIT]  = (at[WALK_UNIT] == PLACE) ? !first[pin[WALK_UNIT]] : walk_done;
    assign finished[LMS_UNIT]   = lms_done;
    assign finished[CHECK_UNIT] = checker_lock[pin[CHECK_UNIT]] && (checked == CHECKED'(CHECK_WORDS - 1));

    // each unit serves one pin at a time; a time-out ends that pin's training at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active  <= '0;
            pin     <= '0;
            start   <= '0;
            words   <= '0;
            near    <= '0;
            checked <= '0;
        end else begin
            for (int u = 0; u < UNITS; u++) begin
                start[u] <= 1'b0;
                if (!active[u]) begin
                    if (|waiting[u]) begin
                        active[u] <= 1'b1;
                        pin[u]    <= pick[u];
                        start[u]  <= 1'b1;
                        words[u]  <= '0;
                        near[u]   <= 1'b0;
                    end
                end else begin
                    words[u] <= words[u] + 1'b1;
                    near[u]  <= (words[u] == limit[u] - WORDS'(2));
                    if (train_start[pin[u]]) begin
                        active[u] <= 1'b0;
                    end else if (!start[u] && finished[u]) begin
                        if (u == WALK_UNIT && at[u] == SCAN) begin
                            words[u] <= '0;
                            near[u]  <= 1'b0;
                        end else begin
                            active[u] <= 1'b0;
                        end
                    end else if (!start[u] && near[u]) begin
                        active[u] <= 1'b0;
                    end
                end
            end
            if (!active[CHECK_UNIT]) checked <= '0;
            else if (checker_lock[pin[CHECK_UNIT]]) checked <= checked + 1'b1;
        end
    end

    // each pin's state, moved on by the unit that serves it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= '0;
            first         <= '0;
            flag_trim     <= '0;
            flag_tap      <= '0;
            flag_timeout  <= '0;
            timeout_state <= '0;
        end else begin
            for (int p = 0; p < 8; p++) begin
                if (train_start[p]) begin
                    state[p]         <= OFFSET;
                    first[p]         <= 1'b1;
                    flag_trim[p]     <= 1'b0;
                    flag_tap[p]      <= 1'b0;
                    flag_timeout[p]  <= 1'b0;
                    timeout_state[p] <= '0;
                end else begin
                    first[p] <= 1'b0;
                    for (int u = 0; u < UNITS; u++) begin
                        if (active[u] && pin[u] == 3'(p) && !start[u]) begin
                            if (finished[u]) begin
                                state[p] <= next_of(state[p]);
                                first[p] <= 1'b1;
                            end else if (near[u]) begin
                                state[p]         <= DONE;
                                first[p]         <= 1'b1;
                                flag_timeout[p]  <= 1'b1;
                                timeout_state[p] <= state[p];
                            end
                            if (u == CAL_UNIT && cal_flag) flag_trim[p] <= 1'b1;
                            if (u == LMS_UNIT && lms_flag) flag_tap[p] <= 1'b1;
                        end
                    end
                end
            end
        end
    end

    always_comb begin
        for (int p = 0; p < 8; p++) begin
            busy[p] = (state[p] != IDLE) && (state[p] != DONE);
            done[p] = (state[p] == DONE);
        end
        for (int u = 0; u < 4; u++) begin
            serving[u]  = active[u];
            served[u]   = pin[u];
            starting[u] = start[u];
            live[u]     = active[u] && !train_start[pin[u]] && !(near[u] && !start[u] && !finished[u]);
        end
    end

    assign walk_again = at[WALK_UNIT] == REFINE;
    assign walk_place = active[WALK_UNIT] && at[WALK_UNIT] == PLACE && first[pin[WALK_UNIT]];

endmodule
