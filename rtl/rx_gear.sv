module rx_gear (
    input  logic        clk_word,
    input  logic        clk_byte,
    input  logic        rst_n,
    input  logic [7:0]  rx_byte,
    output logic [32:0] history
);

    // byte side
    logic [7:0] byte_q;
    logic [7:0] byte_qq;

    always_ff @(posedge clk_byte or negedge rst_n) begin
        if (!rst_n) begin
            byte_q  <= 8'h00;
            byte_qq <= 8'h00;
        end else begin
            byte_q  <= rx_byte;
            byte_qq <= byte_q;
        end
    end

    // word side, oldest bit at the top
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            history <= 33'h0;
        else
            history <= {history[16:0], byte_qq, byte_q};
    end

endmodule
