module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        gen_restart,
    input  logic        gen_advance,
    output logic [15:0] gen_word,
    input  logic        check_seed,
    input  logic        check_enable,
    input  logic        check_clear,
    input  logic        check_reference,
    input  logic [15:0] check_word,
    output logic [15:0] error_count
);

    localparam logic [1:0]  PRBS7  = 2'd1;
    localparam logic [1:0]  PRBS15 = 2'd2;
    localparam logic [14:0] START  = 15'h7fff;

    // sixteen steps of x^7 + x^6 + 1 or x^15 + x^14 + 1, first bit in word[15]
    function automatic logic [30:0] advance(input logic [14:0] state, input logic [1:0] sel);
        logic [14:0] s;
        logic [15:0] w;
        logic        b;
        s = state;
        for (int i = 0; i < 16; i++) begin
            b = (sel == PRBS7) ? (s[6] ^ s[5]) : (s[14] ^ s[13]);
            s = {s[13:0], b};
            w[15 - i] = b;
        end
        return {s, w};
    endfunction

    // generator
    logic [14:0] gen_state;
    logic [30:0] gen_next;

    assign gen_next = advance(gen_state, mode);
    assign gen_word = gen_next[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gen_state <= START;
        else if (gen_restart)
            gen_state <= START;
        else if (gen_advance)
            gen_state <= gen_next[30:16];
    end

    // checker, free-running once seeded so that each wrong bit counts once
    // the count runs two word clocks behind the check, as the word, its count and the sum each take one
    // with check_reference it restarts with the generator and steps from the first payload word on, so
    // a slipped word boundary counts on every word instead of reseeding from the slipped words
    logic [14:0] check_state;
    logic [30:0] check_next;
    logic [15:0] mismatch;
    logic        mismatch_valid;
    logic [4:0]  wrong;
    logic        wrong_valid;
    logic [4:0]  ones;
    logic [16:0] sum;

    assign check_next = advance(check_state, mode);

    always_comb begin
        ones = 5'd0;
        for (int i = 0; i < 16; i++)
            ones = ones + {4'd0, mismatch[i]};
    end

    assign sum = {1'b0, error_count} + {12'd0, wrong};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_state    <= 15'h0;
            mismatch       <= 16'h0;
            mismatch_valid <= 1'b0;
            wrong          <= 5'd0;
            wrong_valid    <= 1'b0;
            error_count    <= 16'h0;
        end else begin
            if (check_clear)
                check_state <= START;
            else if (check_seed && !check_reference)
                check_state <= check_word[14:0];
            else if (check_seed || check_enable)
                check_state <= check_next[30:16];

            mismatch       <= check_next[15:0] ^ check_word;
            mismatch_valid <= (check_seed ? check_reference : check_enable) && !check_clear && mode != 2'd0;
            wrong          <= ones;
            wrong_valid    <= mismatch_valid && !check_clear;

            if (check_clear)
                error_count <= 16'h0;
            else if (wrong_valid)
                error_count <= sum[16] ? 16'hffff : sum[15:0];
        end
    end

endmodule
