module lane_logic (
    input  logic        clk_word,
    input  logic        clk_byte,
    input  logic        rst_n,

    input  logic        power_req,
    input  logic        wake_req,
    input  logic        sleep_req,

    input  logic [15:0] tx_data,
    output logic [7:0]  tx_byte,
    output logic        tx_en,
    output logic        clk_en,

    input  logic [7:0]  rx_byte,
    input  logic        lock_side,
    input  logic        mdll_lock,
    output logic        side_en,
    output logic        rx_en,
    output logic        term_en,
    output logic        cal_en,
    output logic        park,
    output logic        pdrst,
    output logic        mdll_rst,
    output logic [5:0]  ofs,

    output logic [15:0] rx_data,
    output logic        rx_valid,
    output logic        lock,
    output logic        done,
    output logic        error,

    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    input  logic        bus_re,
    output logic [15:0] bus_rdata
);

    localparam logic [15:0] PREAMBLE = 16'haaaa;
    localparam logic [15:0] FRAME    = 16'hf628;

    logic [2:0]  state;
    logic [1:0]  tx_select;
    logic        tx_active;
    logic        cal_start;
    logic        seek;
    logic        search;
    logic        judge;
    logic        seed;
    logic        checking;
    logic        burst_start;
    logic [7:0]  latency;
    logic [15:0] train_time;
    logic [5:0]  timeout_event;
    logic        side_reference;

    logic        power;
    logic        sleep_pulse;
    logic        wake_pulse;
    logic [1:0]  mode;
    logic        check_reference;
    logic        trim_load;
    logic [5:0]  trim_code;
    logic [15:0] lock_limit;
    logic [15:0] settle;
    logic [15:0] timeout_powerup;
    logic [15:0] timeout_train;
    logic [15:0] timeout_sleep;
    logic [15:0] timeout_wake;
    logic [15:0] timeout_burst;
    logic [15:0] timeout_lock;
    logic [7:0]  errors;

    logic        cal_done;
    logic        cal_failed;

    logic [32:0] history;
    logic [4:0]  position;
    logic        long_ref;
    logic        frame_found;
    logic        slip_error;
    logic [15:0] word;
    logic [15:0] edge_word;

    logic [15:0] prbs_word;
    logic [15:0] prbs_errors;
    logic        lock_side_q;
    logic        side_sample;
    logic [1:0]  mdll_lock_sync;
    logic        master_locked;

    // side_en opens the side comparator's clock gate for the clk_word edge that ends its word clock, and the
    // comparator holds that decision until its next gated edge. A warm burst's gated edge opens the
    // judgement's own word clock, because the edge before can come ahead of the preamble's last bits, so the
    // decision is taken on the falling edge in between. lock_side reads 0 when vctl is below vpark, the long
    // side of park.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            side_sample <= 1'b0;
        else
            side_sample <= side_en;
    end

    always_ff @(negedge clk_word or negedge rst_n) begin
        if (!rst_n)
            lock_side_q <= 1'b0;
        else if (side_sample)
            lock_side_q <= lock_side;
    end

    // master DLL lock flag, asynchronous to the word clock
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            mdll_lock_sync <= 2'b00;
        else
            mdll_lock_sync <= {mdll_lock_sync[0], mdll_lock};
    end

    assign master_locked = mdll_lock_sync[1];

    sequencer sequencer (
        .clk             (clk_word),
        .rst_n           (rst_n),
        .power_req       (power_req | power),
        .wake_req        (wake_req | wake_pulse),
        .sleep_req       (sleep_req | sleep_pulse),
        .settle          (settle),
        .timeout_powerup (timeout_powerup),
        .timeout_train   (timeout_train),
        .timeout_sleep   (timeout_sleep),
        .timeout_wake    (timeout_wake),
        .timeout_burst   (timeout_burst),
        .timeout_lock    (timeout_lock),
        .master_locked   (master_locked),
        .cal_done        (cal_done),
        .frame_found     (frame_found),
        .lock            (lock),
        .state           (state),
        .tx_select       (tx_select),
        .tx_active       (tx_active),
        .cal_start       (cal_start),
        .seek            (seek),
        .search          (search),
        .judge           (judge),
        .seed            (seed),
        .checking        (checking),
        .burst_start     (burst_start),
        .rx_en           (rx_en),
        .term_en         (term_en),
        .cal_en          (cal_en),
        .park            (park),
        .pdrst           (pdrst),
        .mdll_rst        (mdll_rst),
        .clk_en          (clk_en),
        .side_en         (side_en),
        .side_reference  (side_reference),
        .latency         (latency),
        .done            (done),
        .train_time      (train_time),
        .timeout_event   (timeout_event)
    );

    // transmit
    logic [15:0] tx_word;
    logic        payload;

    assign payload = tx_active && tx_select == 2'd3;

    always_comb begin
        case (tx_select)
            2'd1:    tx_word = PREAMBLE;
            2'd2:    tx_word = FRAME;
            2'd3:    tx_word = (mode == 2'd0) ? tx_data : prbs_word;
            default: tx_word = 16'h0000;
        endcase
        if (!tx_active)
            tx_word = 16'h0000;
    end

    tx_gear tx_gear (
        .clk_word (clk_word),
        .clk_byte (clk_byte),
        .rst_n    (rst_n),
        .word     (tx_word),
        .word_en  (tx_active),
        .tx_byte  (tx_byte),
        .tx_en    (tx_en)
    );

    // receive
    rx_gear rx_gear (
        .clk_word (clk_word),
        .clk_byte (clk_byte),
        .rst_n    (rst_n),
        .rx_byte  (rx_byte),
        .history  (history)
    );

    align align (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .history    (history),
        .search     (search),
        .judge      (judge),
        .reference  (side_reference),
        .long_side  (!lock_side_q),
        .position   (position),
        .long_ref   (long_ref),
        .found      (frame_found),
        .slip_error (slip_error),
        .word       (word),
        .edge_word  (edge_word)
    );

    offset_cal offset_cal (
        .clk         (clk_word),
        .rst_n       (rst_n),
        .start       (cal_start),
        .load        (trim_load),
        .load_code   (trim_code),
        .sample_word (history[15:0]),
        .code        (ofs),
        .busy        (),
        .done        (cal_done),
        .failed      (cal_failed)
    );

    prbs prbs (
        .clk             (clk_word),
        .rst_n           (rst_n),
        .mode            (mode),
        .gen_restart     (burst_start),
        .gen_advance     (payload),
        .gen_word        (prbs_word),
        .check_seed      (seed),
        .check_enable    (checking),
        .check_clear     (burst_start),
        .check_reference (check_reference),
        .check_word      (word),
        .error_count     (prbs_errors)
    );

    lock_detect lock_detect (
        .clk         (clk_word),
        .rst_n       (rst_n),
        .clear       (!tx_active || burst_start),
        .seek        (seek),
        .judge       (judge),
        .word        (seek ? edge_word : word),
        .error_count (prbs_errors),
        .limit       (lock_limit),
        .lock        (lock)
    );

    regs regs (
        .clk              (clk_word),
        .rst_n            (rst_n),
        .bus_addr         (bus_addr),
        .bus_wdata        (bus_wdata),
        .bus_we           (bus_we),
        .bus_re           (bus_re),
        .bus_rdata        (bus_rdata),
        .state            (state),
        .done             (done),
        .lock             (lock),
        .long_ref         (long_ref),
        .position         (position),
        .latency          (latency),
        .prbs_errors      (prbs_errors),
        .train_time       (train_time),
        .trim             (ofs),
        .timeout_event    (timeout_event),
        .cal_failed_event (cal_done && cal_failed),
        .slip_error       (slip_error),
        .master_locked    (master_locked),
        .power            (power),
        .sleep_pulse      (sleep_pulse),
        .wake_pulse       (wake_pulse),
        .mode             (mode),
        .check_reference  (check_reference),
        .trim_load        (trim_load),
        .trim_code        (trim_code),
        .lock_limit       (lock_limit),
        .settle           (settle),
        .timeout_powerup  (timeout_powerup),
        .timeout_train    (timeout_train),
        .timeout_sleep    (timeout_sleep),
        .timeout_wake     (timeout_wake),
        .timeout_burst    (timeout_burst),
        .timeout_lock     (timeout_lock),
        .errors           (errors)
    );

    // received words
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            rx_data  <= 16'h0000;
            rx_valid <= 1'b0;
            error    <= 1'b0;
        end else begin
            rx_data  <= word;
            rx_valid <= seed || checking;
            error    <= |errors;
        end
    end

endmodule
