module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        seek,
    input  logic        judge,
    input  logic [15:0] word,
    input  logic [15:0] error_count,
    input  logic [15:0] limit,
    output logic        lock
);

    // the preamble's last bit may be followed by either payload bit, so word[0] is not looked at
    logic alternating;

    assign alternating = (word[15:1] == 15'h5555) || (word[15:1] == 15'h2aaa);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock <= 1'b0;
        else if (clear)
            lock <= 1'b0;
        else if (judge)
            lock <= alternating;
        else if (seek && alternating)
            lock <= 1'b1;
        else if (error_count > limit)
            lock <= 1'b0;
    end

endmodule
