`timescale 1ns / 1ps

module tb_lane (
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
    output logic [15:0] bus_rdata,
    output logic        clk_word,
    output logic        clk_byte
);

    // both clocks change in one process step, as the dividers' edges coincide
    initial begin
        clk_byte = 1'b0;
        clk_word = 1'b0;
        forever begin
            #2.5 clk_byte = 1'b1;
            clk_word = ~clk_word;
            #2.5 clk_byte = 1'b0;
        end
    end

    lane_logic dut (.*);

endmodule
