module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    input  logic        bus_re,
    output logic [15:0] bus_rdata,

    input  logic [2:0]  state,
    input  logic        done,
    input  logic        lock,
    input  logic        long_ref,
    input  logic [4:0]  position,
    input  logic [7:0]  latency,
    input  logic [15:0] prbs_errors,
    input  logic [15:0] train_time,
    input  logic [5:0]  trim,
    input  logic [5:0]  timeout_event,
    input  logic        cal_failed_event,
    input  logic        slip_error,
    input  logic        master_locked,

    output logic        power,
    output logic        sleep_pulse,
    output logic        wake_pulse,
    output logic [1:0]  mode,
    output logic        check_reference,
    output logic        trim_load,
    output logic [5:0]  trim_code,
    output logic [15:0] lock_limit,
    output logic [15:0] settle,
    output logic [15:0] timeout_powerup,
    output logic [15:0] timeout_train,
    output logic [15:0] timeout_sleep,
    output logic [15:0] timeout_wake,
    output logic [15:0] timeout_burst,
    output logic [15:0] timeout_lock,
    output logic [7:0]  errors
);

    localparam logic [3:0] CONTROL         = 4'h0;
    localparam logic [3:0] STATUS          = 4'h1;
    localparam logic [3:0] ERRORS          = 4'h2;
    localparam logic [3:0] TRIM            = 4'h3;
    localparam logic [3:0] ALIGNMENT       = 4'h4;
    localparam logic [3:0] PRBS_ERRORS     = 4'h5;
    localparam logic [3:0] LOCK_LIMIT      = 4'h6;
    localparam logic [3:0] SETTLE          = 4'h7;
    localparam logic [3:0] TIMEOUT_POWERUP = 4'h8;
    localparam logic [3:0] TIMEOUT_TRAIN   = 4'h9;
    localparam logic [3:0] TIMEOUT_SLEEP   = 4'ha;
    localparam logic [3:0] TIMEOUT_WAKE    = 4'hb;
    localparam logic [3:0] TIMEOUT_BURST   = 4'hc;
    localparam logic [3:0] TRAIN_TIME      = 4'hd;
    localparam logic [3:0] TIMEOUT_LOCK    = 4'he;

    logic write;

    assign write = bus_we;

    // control and limits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            power           <= 1'b0;
            sleep_pulse     <= 1'b0;
            wake_pulse      <= 1'b0;
            mode            <= 2'd1;
            check_reference <= 1'b0;
            trim_load       <= 1'b0;
            trim_code       <= 6'd0;
            lock_limit      <= 16'd8;
            settle          <= 16'd128;
            timeout_powerup <= 16'd2048;
            timeout_train   <= 16'd64;
            timeout_sleep   <= 16'd0;
            timeout_wake    <= 16'd32;
            timeout_burst   <= 16'd16;
            timeout_lock    <= 16'd64;
        end else begin
            sleep_pulse <= write && bus_addr == CONTROL && bus_wdata[1];
            wake_pulse  <= write && bus_addr == CONTROL && bus_wdata[2];
            trim_load   <= write && bus_addr == TRIM;
            if (write) begin
                case (bus_addr)
                    CONTROL: begin
                        power           <= bus_wdata[0];
                        mode            <= bus_wdata[5:4];
                        check_reference <= bus_wdata[6];
                    end
                    TRIM:            trim_code       <= bus_wdata[5:0];
                    LOCK_LIMIT:      lock_limit      <= bus_wdata;
                    SETTLE:          settle          <= bus_wdata;
                    TIMEOUT_POWERUP: timeout_powerup <= bus_wdata;
                    TIMEOUT_TRAIN:   timeout_train   <= bus_wdata;
                    TIMEOUT_SLEEP:   timeout_sleep   <= bus_wdata;
                    TIMEOUT_WAKE:    timeout_wake    <= bus_wdata;
                    TIMEOUT_BURST:   timeout_burst   <= bus_wdata;
                    TIMEOUT_LOCK:    timeout_lock    <= bus_wdata;
                    default: ;
                endcase
            end
        end
    end

    // sticky error flags, written with ones to clear; the lock wait's time-out came last, so it takes bit 7
    logic [7:0] raised;
    logic [7:0] cleared;

    assign raised  = {timeout_event[5], slip_error, cal_failed_event, timeout_event[4:0]};
    assign cleared = (write && bus_addr == ERRORS) ? bus_wdata[7:0] : 8'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= 8'd0;
        else
            errors <= (errors & ~cleared) | raised;
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bus_rdata <= 16'h0000;
        else if (bus_re) begin
            case (bus_addr)
                CONTROL:         bus_rdata <= {9'd0, check_reference, mode, 3'd0, power};
                STATUS:          bus_rdata <= {4'd0, position, long_ref, lock, done, master_locked, state};
                ERRORS:          bus_rdata <= {8'd0, errors};
                TRIM:            bus_rdata <= {10'd0, trim};
                ALIGNMENT:       bus_rdata <= {latency, 3'd0, position};
                PRBS_ERRORS:     bus_rdata <= prbs_errors;
                LOCK_LIMIT:      bus_rdata <= lock_limit;
                SETTLE:          bus_rdata <= settle;
                TIMEOUT_POWERUP: bus_rdata <= timeout_powerup;
                TIMEOUT_TRAIN:   bus_rdata <= timeout_train;
                TIMEOUT_SLEEP:   bus_rdata <= timeout_sleep;
                TIMEOUT_WAKE:    bus_rdata <= timeout_wake;
                TIMEOUT_BURST:   bus_rdata <= timeout_burst;
                TRAIN_TIME:      bus_rdata <= train_time;
                TIMEOUT_LOCK:    bus_rdata <= timeout_lock;
                default:         bus_rdata <= 16'h0000;
            endcase
        end
    end

endmodule
