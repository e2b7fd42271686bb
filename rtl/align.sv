module align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [32:0] history,
    input  logic        search,
    input  logic        judge,
    input  logic        reference,
    input  logic        long_side,
    output logic [4:0]  position,
    output logic        long_ref,
    output logic        found,
    output logic        slip_error,
    output logic [15:0] word,
    output logic [15:0] edge_word
);

    localparam logic [15:0] FRAME = 16'hf628;
    localparam int          LAST  = 17;

    // position p takes history[32-p -: 16], so a larger position is a later word boundary
    function automatic logic [15:0] window(input logic [32:0] h, input logic [4:0] p);
        return 16'(h >> (LAST - p));
    endfunction

    assign word      = window(history, position);
    assign edge_word = window(history, 5'd1);

    // framing search over the middle 16 positions, lowest first
    // the match is registered, so found and the new position come a word clock after the framing word
    logic [4:0] match_position;
    logic       match;
    logic [4:0] found_position;

    always_comb begin
        match          = 1'b0;
        match_position = 5'd1;
        for (int p = 16; p >= 1; p--) begin
            if (window(history, 5'(p)) == FRAME) begin
                match          = 1'b1;
                match_position = 5'(p);
            end
        end
    end


    // parity from the preamble's last byte, taken only from a clean preamble word so that chatter
    // can never slip the boundary; bit 0 is left out as in lock_detect
    logic clean;
    logic parity_same;
    logic parity_changed;
    logic slip_up;
    logic slip_down;
    logic wrong_side;

    assign clean          = (word[15:1] == 15'h5555) || (word[15:1] == 15'h2aaa);
    assign parity_same    = clean && word[7:1] == 7'b1010101;
    assign parity_changed = clean && word[7:1] == 7'b0101010;
    assign slip_up        = parity_changed && !long_ref && long_side;
    assign slip_down      = parity_changed && long_ref && !long_side;
    assign wrong_side     = parity_changed && (long_side == long_ref);

    // both neighbours and the ends are registered from position, which never changes in the word
    // clock before a judgement, so the judgement's path holds no adder
    logic [4:0] later;
    logic [4:0] earlier;
    logic       at_last;
    logic       at_first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position       <= 5'd1;
            long_ref       <= 1'b0;
            slip_error     <= 1'b0;
            found          <= 1'b0;
            found_position <= 5'd1;
            later          <= 5'd2;
            earlier        <= 5'd0;
            at_last        <= 1'b0;
            at_first       <= 1'b0;
        end else begin
            slip_error     <= 1'b0;
            later          <= position + 5'd1;
            earlier        <= position - 5'd1;
            at_last        <= position == 5'(LAST);
            at_first       <= position == 5'd0;
            found          <= search && match;
            found_position <= match_position;
            if (found)
                position <= found_position;
            else if (reference)
                long_ref <= long_side;
            else if (judge && (parity_same || parity_changed)) begin
                long_ref <= long_side;
                if (wrong_side)
                    slip_error <= 1'b1;
                else if (slip_up && at_last)
                    slip_error <= 1'b1;
                else if (slip_down && at_first)
                    slip_error <= 1'b1;
                else if (slip_up)
                    position <= later;
                else if (slip_down)
                    position <= earlier;
            end
        end
    end

endmodule
