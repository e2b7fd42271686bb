module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        power_req,
    input  logic        wake_req,
    input  logic        sleep_req,
    input  logic [15:0] settle,
    input  logic [15:0] timeout_powerup,
    input  logic [15:0] timeout_train,
    input  logic [15:0] timeout_sleep,
    input  logic [15:0] timeout_wake,
    input  logic [15:0] timeout_burst,
    input  logic [15:0] timeout_lock,
    input  logic        master_locked,
    input  logic        cal_done,
    input  logic        frame_found,
    input  logic        lock,
    output logic [2:0]  state,
    output logic [1:0]  tx_select,
    output logic        tx_active,
    output logic        cal_start,
    output logic        seek,
    output logic        search,
    output logic        judge,
    output logic        seed,
    output logic        checking,
    output logic        burst_start,
    output logic        rx_en,
    output logic        term_en,
    output logic        cal_en,
    output logic        park,
    output logic        pdrst,
    output logic        mdll_rst,
    output logic        clk_en,
    output logic        side_en,
    output logic        side_reference,
    output logic [7:0]  latency,
    output logic        done,
    output logic [15:0] train_time,
    output logic [5:0]  timeout_event
);

    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] POWERUP = 3'd1;
    localparam logic [2:0] CAL     = 3'd2;
    localparam logic [2:0] TRAIN   = 3'd3;
    localparam logic [2:0] BURST   = 3'd4;
    localparam logic [2:0] SLEEP   = 3'd5;
    localparam logic [2:0] WAKE    = 3'd6;
    localparam logic [2:0] FAIL    = 3'd7;

    localparam logic [1:0] SEND_ZERO     = 2'd0;
    localparam logic [1:0] SEND_PREAMBLE = 2'd1;
    localparam logic [1:0] SEND_FRAME    = 2'd2;
    localparam logic [1:0] SEND_PAYLOAD  = 2'd3;

    logic [2:0]  next_state;
    logic [15:0] count;
    logic [15:0] cold;
    logic        framed;
    logic        retrain;
    logic        opening;
    logic        cold_phase;
    logic        waiting;
    logic [15:0] lock_wait;
    logic [15:0] side_count;
    logic [15:0] judge_count;
    logic [15:0] wake_seed_count;
    logic [15:0] train_seed_count;

    assign opening          = (state == TRAIN) || (state == WAKE);
    assign cold_phase       = (state == POWERUP) || (state == CAL) || (state == TRAIN);

    // the opening holds at count 2, before the release, until the master DLL is locked; the transmitter
    // holds with it and sends static 0, so the preamble never leaves before the receiver can lock on it
    assign waiting          = opening && (count == 16'd2) && !master_locked;

    // transmitted word: four words of static 0, two of preamble, the framing word and a 0 in training
    always_comb begin
        tx_select = SEND_PAYLOAD;
        if (opening) begin
            if (count < 16'd4)
                tx_select = SEND_ZERO;
            else if (count < 16'd6)
                tx_select = SEND_PREAMBLE;
            else if (state == TRAIN && count == 16'd6)
                tx_select = SEND_FRAME;
            else if (state == TRAIN && count == 16'd7)
                tx_select = SEND_ZERO;
        end
    end

    assign tx_active   = opening || (state == BURST);
    assign burst_start = opening && (count == 16'd0);

    // receive strobes
    assign seek     = (state == TRAIN) && (count >= 16'd2) && !lock;
    assign search   = (state == TRAIN) && lock && !framed;
    assign judge    = (state == WAKE) && (count == judge_count);
    assign seed     = ((state == WAKE) && (count == wake_seed_count) && lock)
                   || ((state == TRAIN) && framed && (count == train_seed_count));
    assign checking = state == BURST;

    // next state
    always_comb begin
        next_state    = state;
        timeout_event = 6'd0;
        cal_start     = 1'b0;
        case (state)
            OFF:
                if (power_req)
                    next_state = POWERUP;
            POWERUP:
                if (count >= settle) begin
                    next_state = CAL;
                    cal_start  = 1'b1;
                end
            CAL:
                if (cal_done)
                    next_state = TRAIN;
            TRAIN:
                if (seed)
                    next_state = BURST;
                else if (waiting && lock_wait >= timeout_lock) begin
                    next_state       = FAIL;
                    timeout_event[5] = 1'b1;
                end else if (count >= timeout_train) begin
                    next_state       = FAIL;
                    timeout_event[1] = 1'b1;
                end
            BURST:
                if (sleep_req)
                    next_state = SLEEP;
                else if (!lock && count >= timeout_burst) begin
                    next_state       = SLEEP;
                    timeout_event[4] = 1'b1;
                end
            SLEEP:
                if (wake_req)
                    next_state = retrain ? TRAIN : WAKE;
            WAKE:
                if (sleep_req)
                    next_state = SLEEP;
                else if (seed)
                    next_state = BURST;
                else if (waiting && lock_wait >= timeout_lock) begin
                    next_state       = SLEEP;
                    timeout_event[5] = 1'b1;
                end else if (count >= timeout_wake) begin
                    next_state       = SLEEP;
                    timeout_event[3] = 1'b1;
                end
            default:
                next_state = FAIL;
        endcase

        // cold training as a whole
        if (cold_phase && cold >= timeout_powerup && next_state != BURST) begin
            next_state       = FAIL;
            timeout_event[0] = 1'b1;
            cal_start        = 1'b0;
        end

        if (state == SLEEP && timeout_sleep != 16'd0 && count == timeout_sleep)
            timeout_event[2] = 1'b1;

        if (!power_req)
            next_state = OFF;
    end

    // state, counters and training results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            count      <= 16'd0;
            cold       <= 16'd0;
            framed     <= 1'b0;
            retrain    <= 1'b0;
            latency    <= 8'd0;
            lock_wait  <= 16'd0;
            side_count       <= 16'd3;
            judge_count      <= 16'd5;
            wake_seed_count  <= 16'd6;
            train_seed_count <= 16'd8;
            done       <= 1'b0;
            train_time <= 16'd0;
        end else begin
            state <= next_state;

            // the burst count restarts whenever lock is held, so it measures time without lock
            if (next_state != state || (state == BURST && lock))
                count <= 16'd0;
            else if (!waiting && count != 16'hffff)
                count <= count + 16'd1;

            if (!waiting)
                lock_wait <= 16'd0;
            else if (lock_wait != 16'hffff)
                lock_wait <= lock_wait + 16'd1;

            if (state == OFF)
                cold <= 16'd0;
            else if (cold_phase && cold != 16'hffff)
                cold <= cold + 16'd1;

            if (next_state == TRAIN && state != TRAIN)
                framed <= 1'b0;
            else if (frame_found) begin
                framed  <= 1'b1;
                latency <= 8'(count - 16'd7);
                // strobe counts kept beside the latency, so no adder sits between it and the burst count
                side_count       <= {8'd0, 8'(count - 16'd7)} + 16'd3;
                judge_count      <= {8'd0, 8'(count - 16'd7)} + 16'd5;
                wake_seed_count  <= {8'd0, 8'(count - 16'd7)} + 16'd6;
                train_seed_count <= {8'd0, 8'(count - 16'd7)} + 16'd8;
            end

            if (timeout_event[2])
                retrain <= 1'b1;
            else if (next_state == TRAIN || state == OFF)
                retrain <= 1'b0;

            if (state == OFF)
                done <= 1'b0;
            else if (state == TRAIN && next_state == BURST) begin
                done       <= 1'b1;
                train_time <= cold + 16'd2;
            end
        end
    end

    // line controls, from flops
    logic line_open;

    assign line_open = (state == BURST) || (opening && count >= 16'd2 && !waiting);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_en    <= 1'b0;
            term_en  <= 1'b0;
            cal_en   <= 1'b0;
            park     <= 1'b1;
            pdrst    <= 1'b1;
            mdll_rst <= 1'b1;
            clk_en   <= 1'b0;
        end else begin
            rx_en    <= (state != OFF) && (state != SLEEP) && (state != FAIL);
            term_en  <= tx_active;
            cal_en   <= (state == POWERUP) || (state == CAL);
            park     <= !line_open;
            pdrst    <= !line_open;
            mdll_rst <= state == OFF;
            // the clock driver stays on in fail: the receiving end's word clock and register bus, its
            // dividers' word phase and the shared master DLL all run on the forwarded clock
            clk_en   <= next_state != OFF;
        end
    end

    // side comparator, clocked for one edge a burst: a warm burst's edge opens its judgement's word clock,
    // and training's comes two word clocks after the frame is found, as the frame's arrival is not known ahead
    logic train_request;
    logic side_request;
    logic train_side;

    assign train_request = (state == TRAIN) && frame_found;
    assign side_request  = train_request || ((state == WAKE) && (count == side_count));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            side_en        <= 1'b0;
            train_side     <= 1'b0;
            side_reference <= 1'b0;
        end else begin
            side_en        <= side_request;
            train_side     <= train_request;
            side_reference <= train_side;
        end
    end

endmodule
