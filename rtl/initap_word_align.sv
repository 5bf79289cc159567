module initap_word_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        active,
    input  logic [15:0] halves_m,
    input  logic [15:0] raw_m,
    input  logic [15:0] aligned_m,
    input  logic [3:0]  rotation,
    input  logic [4:0]  latency,
    output logic        send_marker,
    output logic [15:0] marker,
    output logic        rotation_we,
    output logic [3:0]  rotation_code,
    output logic        latency_we,
    output logic [4:0]  latency_code,
    output logic        found
);

    localparam logic [15:0] SHORT = 16'h00ff;
    localparam logic [15:0] LONG = 16'hffff;

    logic [3:0] frame_word;
    logic       listen;
    logic       seen;
    logic       agreed;
    logic [4:0] since;
    logic [1:0] verify;
    logic [3:0] last_rotation;
    logic [4:0] candidate;
    logic       arrival;
    logic       next_long;
    logic       sent_long;
    logic       expect_long;
    logic       marker_back;

    function automatic logic [3:0] lowest_one(input logic [15:0] word);
        logic [3:0] index;
        index = 4'd0;
        for (int position = 15; position >= 0; position--) if (word[position]) index = 4'(position);
        return index;
    endfunction

    // marker frames, short and long alternating
    assign send_marker = active && !start && listen && (frame_word == 4'd0);
    assign marker      = next_long ? LONG : SHORT;

    // first ones after a word of zeros on M, seen in the word the pin's aligner is about to take
    assign arrival = active && !start && !found && listen && !seen && (verify == 2'd0) && (raw_m == 16'd0)
                     && (halves_m != 16'd0);

    // the served pin's rotation is written at an arrival, its latency when the marker is checked
    assign marker_back   = aligned_m == (expect_long ? LONG : SHORT);
    assign rotation_we   = arrival;
    assign rotation_code = lowest_one(halves_m);
    assign latency_we    = active && !start && !found && (verify == 2'd1) && marker_back;
    assign latency_code  = candidate;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_word    <= '0;
            listen        <= 1'b0;
            seen          <= 1'b0;
            agreed        <= 1'b0;
            since         <= '0;
            verify        <= '0;
            next_long     <= 1'b0;
            sent_long     <= 1'b0;
            expect_long   <= 1'b0;
            last_rotation <= '0;
            candidate     <= '0;
            found         <= 1'b0;
        end else if (start) begin
            frame_word <= '0;
            listen     <= 1'b0;
            seen       <= 1'b0;
            agreed     <= 1'b0;
            since      <= '0;
            verify     <= '0;
            next_long  <= 1'b0;
            found      <= 1'b0;
        end else if (active && !found) begin
            frame_word <= frame_word + 4'd1;
            if (frame_word == 4'd15) listen <= 1'b1;

            if (send_marker) begin
                since     <= '0;
                seen      <= 1'b0;
                sent_long <= next_long;
                next_long <= !next_long;
            end else if (since != 5'd31) begin
                since <= since + 5'd1;
            end

            if (arrival) begin
                candidate   <= since + 5'd2;
                expect_long <= sent_long;
                verify      <= 2'd2;
                seen        <= 1'b1;
            end else if (verify != 2'd0) begin
                verify <= verify - 2'd1;
            end

            // two frames in a row with the same rotation and latency
            if (verify == 2'd1) begin
                if (marker_back) begin
                    found         <= agreed && (rotation == last_rotation) && (candidate == latency);
                    agreed        <= 1'b1;
                    last_rotation <= rotation;
                end else begin
                    agreed <= 1'b0;
                end
            end
        end
    end

endmodule
