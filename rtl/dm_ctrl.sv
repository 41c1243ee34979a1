// Bit selection, output register, coincidence output and reset sequencing of the delta-modulation coder.
`timescale 1ns / 1ps

module dm_ctrl (
    input  logic clk,           // gated, held low in power-down
    input  logic rst_n,
    input  logic pd,
    input  logic cmp,
    input  logic ph2,
    input  logic test_en,
    input  logic test_bit,
    output logic bit_out,
    output logic sel_m2,
    output logic int_rst,
    output logic ovl
);

    localparam int unsigned RESET_CLOCKS = 12;
    localparam int unsigned OVL_BITS = 4;

    logic       reset_n;
    logic       decision;
    logic       busy;           // INT_RST after release
    logic [3:0] count;
    logic [2:0] run;            // equal bits ending with BIT, none after a reset
    logic [2:0] run_next;

    // RESET
    // The registers take their reset from reset_n, not from the pins. A co-simulation sets rst_n
    // low (or pd high) before any process waits, so an edge on the pin is never seen; always_comb
    // runs once after every process has started, and its X to 0 step clears the registers at time
    // zero. Power-down is the same reset, because the clock gate stops clk while pd is high.
    always_comb reset_n = rst_n && !pd;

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

    // COINCIDENCE
    // The history stays clear through the reset clocks, because the comparator repeats one
    // decision while the integrator is held and OVL would otherwise rise at every release.
    always_comb begin
        if (run == '0 || sel_m2 != bit_out)
            run_next = 3'd1;
        else if (run == 3'(OVL_BITS))
            run_next = run;
        else
            run_next = run + 3'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run <= '0;
            ovl <= 1'b0;
        end else if (busy) begin
            run <= '0;
            ovl <= 1'b0;
        end else begin
            run <= run_next;
            ovl <= run_next == 3'(OVL_BITS);
        end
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

    assign int_rst = !rst_n || pd || busy;

endmodule
