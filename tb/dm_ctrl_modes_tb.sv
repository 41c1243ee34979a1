// Directed cases of power-down and the coincidence output of dm_ctrl.
`timescale 1ns / 1ps

module dm_ctrl_modes_tb;

    localparam real PERIOD = 976.5625;
    localparam real RELEASE = 1000.0;
    localparam real CLOCK_START = 1100.0;
    localparam real PH2_FALL = 4.5;         // after the gated CLK rise
    localparam real PH2_RISE = 20.0;        // after the gated CLK fall
    localparam real STROBE = 8.0;           // CMP valid after the CLK fall
    localparam int RESET_CLOCKS = 12;
    localparam int OVL_BITS = 4;
    localparam int IDLE_CLOCKS = 300;
    localparam int IDLE_DOUBLE = 49;        // clocks between the idle pattern's double bits

    int failures = 0;
    int unknowns = 0;
    int checked_clocks = 0;
    bit done[2] = '{1'b0, 1'b0};

    // CLOCK PIN
    logic clk_pin = 1'b0;

    initial begin
        #(CLOCK_START);
        forever begin
            clk_pin = 1'b1;
            #(PERIOD / 2);
            clk_pin = 1'b0;
            #(PERIOD / 2);
        end
    end

    // RIGS
    // Rig 0 powers up with RST_N low and rig 1 with PD high, both from the declarations, so no
    // edge reaches the design at time zero, as in the co-simulation. Both then run every case.
    for (genvar rig = 0; rig < 2; rig++) begin : rigs
        logic rst_n = rig == 1;
        logic pd = rig == 1;
        logic cmp = 1'b0;
        logic ph2 = 1'b1;
        logic test_en = 1'b0;
        logic test_bit = 1'b0;
        logic gate = rig == 0;              // the clock gate's latch
        wire  clk = clk_pin && gate;
        wire  bit_out, sel_m2, int_rst, ovl;
        string name = rig == 0 ? "RST_N rig" : "PD rig";

        dm_ctrl dut (
            .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .ph2(ph2), .test_en(test_en),
            .test_bit(test_bit), .bit_out(bit_out), .sel_m2(sel_m2), .int_rst(int_rst), .ovl(ovl)
        );

        // CLOCK GATE AND PHASES
        // The latch follows !PD while the pin is low, so a high pulse that has begun is finished
        // and the clock restarts with a full pulse. PH2 follows the gated clock.
        always @(clk_pin or pd)
            if (!clk_pin)
                gate = !pd;

        always @(posedge clk) ph2 <= #(PH2_FALL) 1'b0;
        always @(negedge clk) ph2 <= #(PH2_RISE) 1'b1;

        // REFERENCE
        // edges counts the gated rising edges since the last release. A BIT enters the history
        // only once INT_RST has fallen, and OVL is expected when the last four are equal.
        int edges = 0;
        int ovl_rose_at = 0;                // edge of OVL's last rise
        int ovl_clocks = 0;
        int int_rst_fell_at = 0;
        bit history[$];
        bit expected_ovl = 1'b0;

        always @(posedge pd or negedge rst_n) begin
            edges = 0;
            int_rst_fell_at = 0;
            history.delete();
            expected_ovl = 1'b0;
        end

        always @(posedge clk) begin
            if (rst_n && !pd)
                edges++;
            #2;
            if (rst_n && !pd && edges) begin
                checked_clocks++;
                if (edges > RESET_CLOCKS) begin
                    history.push_back(bit_out);
                    if (history.size() > OVL_BITS)
                        void'(history.pop_front());
                end
                expected_ovl = history.size() == OVL_BITS;
                foreach (history[back])
                    if (history[back] != bit_out)
                        expected_ovl = 1'b0;
                if (int_rst !== (edges < RESET_CLOCKS) || ovl !== expected_ovl) begin
                    failures++;
                    if (failures <= 20)
                        $display("%t %s: edge %0d after release, INT_RST %b OVL %b/%b (design/reference)",
                                 $realtime, name, edges, int_rst, ovl, expected_ovl);
                end
                if (edges == RESET_CLOCKS && int_rst === 1'b0)
                    int_rst_fell_at = edges;
                if (ovl === 1'b1)
                    ovl_clocks++;
            end
        end

        always @(posedge ovl) ovl_rose_at = edges;

        // WATCH
        // Every half nanosecond from time zero: nothing unknown, reset levels while RST_N or PD
        // has been asserted since the last sample, and OVL never high with INT_RST. The unknown
        // check uses a reduction XOR, because Icarus 13 takes $isunknown of a concatenation of
        // nets as unknown even when every bit is known.
        initial begin
            logic was_reset = 1'b1;
            #0.001;
            forever begin
                if (^{bit_out, sel_m2, int_rst, ovl} === 1'bx) begin
                    unknowns++;
                    if (unknowns <= 10)
                        $display("%t %s: unknown output, BIT %b SEL_M2 %b INT_RST %b OVL %b", $realtime,
                                 name, bit_out, sel_m2, int_rst, ovl);
                end
                if (was_reset && (!rst_n || pd)
                    && (int_rst !== 1'b1 || sel_m2 !== 1'b0 || bit_out !== 1'b0 || ovl !== 1'b0)) begin
                    failures++;
                    if (failures <= 20)
                        $display("%t %s: in reset, BIT %b SEL_M2 %b INT_RST %b OVL %b", $realtime, name,
                                 bit_out, sel_m2, int_rst, ovl);
                end
                if (int_rst === 1'b1 && ovl !== 1'b0) begin
                    failures++;
                    if (failures <= 20)
                        $display("%t %s: OVL high with INT_RST", $realtime, name);
                end
                was_reset = !rst_n || pd;
                #0.5;
            end
        end

        // CASE HELPERS
        // send puts one decision on CMP after the next strobe, and it reaches BIT on the gated
        // edge after that. A run's first bit therefore lands on edges + 2, counted after the
        // send before it has returned.
        task automatic send(bit value);
            @(negedge clk_pin);
            #(STROBE) cmp = value;
        endtask

        task automatic send_alternating(bit first, int count);
            for (int step = 0; step < count; step++)
                send(first ^ step[0]);
        endtask

        task automatic expect_count(string what, int got, int wanted);
            if (got != wanted) begin
                failures++;
                $display("%s, %s: %0d, not %0d", name, what, got, wanted);
            end
        endtask

        // Run of equal bits between alternating ones, with OVL counted from its start.
        task automatic run_case(bit value, int length);
            int clocks_before;
            int first_edge;
            string what;
            send_alternating(value, 4);
            clocks_before = ovl_clocks;
            first_edge = edges + 2;
            for (int step = 0; step < length; step++)
                send(value);
            send_alternating(!value, 4);
            @(negedge clk_pin);
            what = $sformatf("run of %0d %0ss", length, value ? "one" : "zero");
            expect_count({what, ", clocks with OVL"}, ovl_clocks - clocks_before,
                         length >= OVL_BITS ? length - OVL_BITS + 1 : 0);
            if (length >= OVL_BITS)
                expect_count({what, ", OVL rose on edge"}, ovl_rose_at, first_edge + OVL_BITS - 1);
            $display("%s: %s", name, what);
        endtask

        // After a release with CMP constant: INT_RST for exactly 12 gated edges, and OVL first
        // rises on the fourth edge after INT_RST falls.
        task automatic release_case(string what, bit value);
            for (int step = 0; step < RESET_CLOCKS + OVL_BITS + 1; step++)
                send(value);
            expect_count({what, ", INT_RST fell on edge"}, int_rst_fell_at, RESET_CLOCKS);
            expect_count({what, ", OVL rose on edge"}, ovl_rose_at, RESET_CLOCKS + OVL_BITS);
            send_alternating(!value, 4);
            $display("%s: %s", name, what);
        endtask

        // Power-down entered at offset after the given pin edge, with OVL high on entry. CMP
        // toggles in power-down unless it holds value, and PH2 is optionally pulled low there.
        task automatic power_down_case(string what, bit rising, real offset, bit value, bit toggle,
                                       bit ph2_low, bit release_high);
            send_alternating(!value, 2);
            for (int step = 0; step < OVL_BITS + 1; step++)
                send(value);
            if (rising)
                @(posedge clk_pin);
            else
                @(negedge clk_pin);
            #(offset);
            if (ovl !== 1'b1) begin
                failures++;
                $display("%s, %s: OVL low on entry", name, what);
            end
            pd = 1'b1;
            for (int step = 0; step < 3; step++) begin
                @(negedge clk_pin);
                if (ph2_low)
                    #(PH2_RISE + 10) ph2 = 1'b0;
                if (toggle) begin
                    #(100) cmp = 1'b1;
                    #(100) cmp = 1'b0;
                end
            end
            if (clk !== 1'b0 || gate !== 1'b0) begin
                failures++;
                $display("%s, %s: the gated clock runs in power-down", name, what);
            end
            cmp = value;
            if (release_high) begin
                @(posedge clk_pin);
                #(100);
            end else begin
                @(negedge clk_pin);
                #(200);
            end
            ph2 = 1'b1;
            #(10) pd = 1'b0;
            release_case(what, value);
        endtask

        // RST_N pulse with the clock running and OVL high on entry.
        task automatic reset_case(string what, bit value);
            send_alternating(!value, 2);
            for (int step = 0; step < OVL_BITS + 1; step++)
                send(value);
            @(posedge clk_pin);
            #(PERIOD / 2 + PH2_RISE + 200);
            rst_n = 1'b0;
            for (int step = 0; step < 2; step++)
                @(posedge clk_pin);
            #(PERIOD / 2 + 200) rst_n = 1'b1;
            release_case(what, value);
        endtask

        // CASES
        initial begin
            int clocks_before;
            #(RELEASE);
            if (rig == 0)
                rst_n = 1'b1;
            else
                pd = 1'b0;
            release_case(rig == 0 ? "release of RST_N at power-up" : "release of PD at power-up", 1'b1);

            clocks_before = ovl_clocks;
            for (int step = 0; step < IDLE_CLOCKS; step++)
                send(step % IDLE_DOUBLE == 0 ? 1'b1 : !cmp);
            expect_count("idle pattern, clocks with OVL", ovl_clocks - clocks_before, 0);
            $display("%s: idle pattern over %0d clocks", name, IDLE_CLOCKS);

            for (int value = 1; value >= 0; value--)
                for (int length = 3; length <= 5; length++)
                    run_case(value, length);

            power_down_case("power-down entered in PH1", 1'b1, PH2_FALL + 200, 1'b1, 1'b1, 1'b0, 1'b0);
            power_down_case("power-down entered in the gap before PH1", 1'b1, 1.0, 1'b0, 1'b0, 1'b0, 1'b0);
            power_down_case("power-down entered in the gap before PH2", 1'b0, PH2_RISE / 2, 1'b1, 1'b0, 1'b0,
                            1'b1);
            power_down_case("power-down entered in PH2", 1'b0, PH2_RISE + 200, 1'b0, 1'b1, 1'b1, 1'b0);
            reset_case("RST_N pulse with the clock running, ones", 1'b1);
            reset_case("RST_N pulse with the clock running, zeros", 1'b0);

            #(PERIOD);
            $display("%s: %0d clocks checked, %0d with OVL", name, checked_clocks, ovl_clocks);
            done[rig] = 1'b1;
        end
    end

    initial begin
        wait (done[0] && done[1]);
        $display("modes_failures = %0d", failures);
        $display("modes_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
