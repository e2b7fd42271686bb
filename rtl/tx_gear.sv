module tx_gear (
    input  logic        clk_word,
    input  logic        clk_byte,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        word_en,
    output logic [7:0]  tx_byte,
    output logic        tx_en
);

    // word side
    logic [15:0] word_q;
    logic        en_q;
    logic        toggle;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            word_q <= 16'h0000;
            en_q   <= 1'b0;
            toggle <= 1'b0;
        end else begin
            word_q <= word;
            en_q   <= word_en;
            toggle <= ~toggle;
        end
    end

    // byte side
    // toggle is sampled one byte clock after each word edge, so a change marks the first byte of a word
    logic toggle_seen;
    logic first;

    assign first = toggle != toggle_seen;

    always_ff @(posedge clk_byte or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            tx_byte     <= 8'h00;
            tx_en       <= 1'b0;
        end else begin
            toggle_seen <= toggle;
            tx_byte     <= first ? word_q[15:8] : word_q[7:0];
            tx_en       <= en_q;
        end
    end

endmodule
