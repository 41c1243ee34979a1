// Bit selection, output register and reset sequencing of the delta-modulation coder.
`timescale 1ns / 1ps

module dm_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    input  logic ph2,
    input  logic test_en,
    input  logic test_bit,
    output logic bit_out,
    output logic sel_m2,
    output logic int_rst
);

    localparam int unsigned RESET_CLOCKS = 12;

    logic       reset_n;
    logic       decision;
    logic       busy;           // INT_RST after release
    logic [3:0] count;

    // RESET
    // The registers take their reset from reset_n, not from the pin. A co-simulation sets rst_n
    // low before any process waits, so an edge on the pin is never seen; always_comb runs once
    // after every process has started, and its X to 0 step clears the registers at time zero.
    always_comb reset_n = rst_n;

    // BIT SELECT
    always_comb decision = test_en ? test_bit : cmp;

    always_latch begin
        if (!reset_n)
            sel_m2 <= 1'b0;
        else if (!ph2)
            sel_m2 <= decision;
    end

    // OUTPUT BIT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            bit_out <= 1'b0;
        else
            bit_out <= sel_m2;
    end

    // RESET COUNT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            busy <= 1'b1;
        end else if (busy) begin
            count <= count + 4'd1;
            busy <= count != 4'(RESET_CLOCKS - 1);
        end
    end

    assign int_rst = !rst_n || busy;

endmodule
