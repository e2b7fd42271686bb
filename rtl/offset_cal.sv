module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        load,
    input  logic [5:0]  load_code,
    input  logic [15:0] sample_word,
    output logic [5:0]  code,
    output logic        busy,
    output logic        done,
    output logic        failed
);

    // a step drives its trial, lets two word clocks settle, skips the word in the deserialiser, takes
    // the next word's count of ones, then votes on it
    localparam logic [2:0] VOTE_PHASE = 3'd5;

    logic [5:0] level;
    logic [5:0] trial;
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic [4:0] ones;
    logic [4:0] counted;
    logic       vote;
    logic [5:0] kept;
    logic [5:0] next_trial;

    assign trial = level | (6'd1 << bit_index);
    assign vote  = counted >= 5'd9;
    assign kept  = vote ? trial : level;
    assign next_trial = kept | (6'd1 << (bit_index - 3'd1));

    always_comb begin
        ones = 5'd0;
        for (int i = 0; i < 16; i++)
            ones = ones + {4'd0, sample_word[i]};
    end

    // code = level - 32 in two's complement is the level with its top bit inverted
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level     <= 6'd0;
            bit_index <= 3'd0;
            phase     <= 3'd0;
            counted   <= 5'd0;
            code      <= 6'd0;
            busy      <= 1'b0;
            done      <= 1'b0;
            failed    <= 1'b0;
        end else begin
            done    <= 1'b0;
            counted <= ones;
            if (load && !busy) begin
                code <= load_code;
            end else if (start) begin
                level     <= 6'd0;
                bit_index <= 3'd5;
                phase     <= 3'd0;
                code      <= 6'b000000;
                busy      <= 1'b1;
                failed    <= 1'b0;
            end else if (busy) begin
                if (phase != VOTE_PHASE) begin
                    phase <= phase + 3'd1;
                end else begin
                    phase <= 3'd0;
                    level <= kept;
                    if (bit_index == 3'd0) begin
                        code   <= {~kept[5], kept[4:0]};
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        failed <= (kept == 6'd0) || (kept == 6'd63);
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        code      <= {~next_trial[5], next_trial[4:0]};
                    end
                end
            end
        end
    end

endmodule
