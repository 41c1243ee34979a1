// Power-up reset of dm_ctrl as the coder applies it, with fast and slow clock edges.
`timescale 1ns / 1ps

module dm_ctrl_reset_tb;

    localparam real PERIOD = 976.5625;
    localparam real RELEASE = 1000.0;
    localparam real CLOCK_START = 1100.0;
    localparam real PH2_FALL = 4.5;         // after the CLK rise
    localparam real PH2_RISE = 20.0;        // after the CLK fall
    localparam int CLOCKS = 20;
    localparam int RESET_CLOCKS = 12;
    localparam real VDD = 1.2;
    localparam real THRESHOLD = VDD / 2;    // in_low and in_high of the input bridges
    localparam real BRIDGE_DELAY = 0.3;

    // RIGS
    // Every input holds its reset value from its declaration, so it is set before any process
    // waits and no edge reaches the design, as in the co-simulation.
    logic clk[2] = '{1'b0, 1'b0};
    logic rst_n[2] = '{1'b0, 1'b0};
    logic pd[2] = '{1'b0, 1'b0};
    logic ph2[2] = '{1'b1, 1'b1};
    logic cmp[2] = '{1'b0, 1'b0};
    logic test_en[2] = '{1'b0, 1'b0};
    logic test_bit[2] = '{1'b0, 1'b0};
    wire  bit_out[2], sel_m2[2], int_rst[2], ovl[2];
    real  clk_edge[2] = '{2.0, 20.0};       // 0 to 100% of the CLK pin's edge

    for (genvar rig = 0; rig < 2; rig++) begin : rigs
        dm_ctrl dut (
            .clk(clk[rig]), .rst_n(rst_n[rig]), .pd(pd[rig]), .cmp(cmp[rig]), .ph2(ph2[rig]),
            .test_en(test_en[rig]), .test_bit(test_bit[rig]), .bit_out(bit_out[rig]), .sel_m2(sel_m2[rig]),
            .int_rst(int_rst[rig]), .ovl(ovl[rig])
        );
    end

    int unknowns = 0;
    int failures = 0;

    // STIMULUS
    // CLK reaches the design as the bridge delivers a linear edge, sampled every 100 ps and
    // compared with the bridge's single threshold. CMP changes just after the strobe.
    task automatic clock_edge(int rig, logic value);
        real level;
        for (int step = 0; step <= 10 * clk_edge[rig]; step++) begin
            level = VDD * step / (10 * clk_edge[rig]);
            if (!value)
                level = VDD - level;
            if ((level > THRESHOLD) != clk[rig])
                clk[rig] <= #(BRIDGE_DELAY) level > THRESHOLD;
            #0.1;
        end
    endtask

    task automatic drive(int rig);
        #(RELEASE) rst_n[rig] = 1'b1;
        #(CLOCK_START - RELEASE);
        for (int cycle = 0; cycle < CLOCKS; cycle++) begin
            fork
                clock_edge(rig, 1'b1);
                #(PH2_FALL + clk_edge[rig] / 2) ph2[rig] = 1'b0;
            join
            #(PERIOD / 2 - 0.1 * (10 * clk_edge[rig] + 1));
            fork
                clock_edge(rig, 1'b0);
                #(clk_edge[rig] / 2 + 8.0) cmp[rig] = cycle % 3 == 1;
                #(clk_edge[rig] / 2 + PH2_RISE) ph2[rig] = 1'b1;
            join
            #(PERIOD / 2 - 0.1 * (10 * clk_edge[rig] + 1));
        end
    endtask

    // CHECKS
    // Every nanosecond from time zero: nothing unknown, reset levels while RST_N is low, and
    // INT_RST falling on exactly the twelfth rising edge after release.
    task automatic watch(int rig);
        int edges = 0;
        int fell_at = 0;
        logic last_clk = 1'b0;
        logic expected_bit = 1'b0;
        string name;
        name = $sformatf("%0g ns CLK edge", clk_edge[rig]);
        #0.001;
        forever begin
            if ($isunknown({bit_out[rig], sel_m2[rig], int_rst[rig], ovl[rig]})) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("%t %s: unknown output, BIT %b SEL_M2 %b INT_RST %b OVL %b", $realtime, name,
                             bit_out[rig], sel_m2[rig], int_rst[rig], ovl[rig]);
            end
            if (!rst_n[rig] && (int_rst[rig] !== 1'b1 || sel_m2[rig] !== 1'b0 || bit_out[rig] !== 1'b0
                                || ovl[rig] !== 1'b0)) begin
                failures++;
                if (failures <= 10)
                    $display("%t %s: in reset, BIT %b SEL_M2 %b INT_RST %b OVL %b", $realtime, name,
                         bit_out[rig], sel_m2[rig], int_rst[rig], ovl[rig]);
            end
            if (int_rst[rig] === 1'b1 && ovl[rig] !== 1'b0) begin
                failures++;
                if (failures <= 10)
                    $display("%t %s: OVL high with INT_RST", $realtime, name);
            end
            if (rst_n[rig] && clk[rig] && !last_clk)
                edges++;
            last_clk = clk[rig];
            if (rst_n[rig] && int_rst[rig] === 1'b0 && !fell_at)
                fell_at = edges;
            if (fell_at && int_rst[rig] !== 1'b0) begin
                failures++;
                $display("%t %s: INT_RST high again", $realtime, name);
            end
            #1;
            if ($realtime > CLOCK_START + CLOCKS * PERIOD)
                break;
        end
        if (fell_at != RESET_CLOCKS) begin
            failures++;
            $display("%s: INT_RST fell on rising edge %0d after release, not %0d", name, fell_at, RESET_CLOCKS);
        end else begin
            $display("%s: INT_RST fell on rising edge %0d after release", name, fell_at);
        end
    endtask

    initial begin
        fork
            drive(0);
            drive(1);
            watch(0);
            watch(1);
        join
        $display("reset_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
