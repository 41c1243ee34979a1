// Random testbench of dm_ctrl against a behavioural reference model.
`timescale 1ns / 1ps

module dm_ctrl_tb;

    localparam real PERIOD = 976.5625;
    localparam real PH2_FALL = 4.5;         // after the CLK rise
    localparam real PH2_RISE = 20.0;        // after the CLK fall
    localparam real SETTLE = 0.05;          // from a change to the sample
    localparam int CYCLES = 5000;
    localparam int RESET_CLOCKS = 12;
    localparam int OVL_BITS = 4;
    localparam int CLK = 0, PH2 = 1, CMP = 2, TEST_EN = 3, TEST_BIT = 4, RST_N = 5, PD = 6;

    logic clk_pin = 1'b0;
    logic clk = 1'b0;                       // gated
    logic gate = 1'b1;                      // the clock gate's latch
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic cmp = 1'b0;
    logic ph2 = 1'b1;
    logic test_en = 1'b0;
    logic test_bit = 1'b0;
    logic ph2_held = 1'b1;                  // PH2 while the gated clock is stopped
    wire  bit_out, sel_m2, int_rst, ovl;

    dm_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .ph2(ph2), .test_en(test_en), .test_bit(test_bit),
        .bit_out(bit_out), .sel_m2(sel_m2), .int_rst(int_rst), .ovl(ovl)
    );

    // REFERENCE MODEL
    // Updated by the stimulus itself at each change, so it shares no event with the design.
    bit model_sel, model_bit, model_ovl;
    int model_edges;                        // rising CLK edges since release
    bit model_history[$];                   // last BIT values since INT_RST fell
    int ovl_clocks = 0;

    function automatic bit decision();
        return test_en ? test_bit : cmp;
    endfunction

    function automatic bit model_int_rst();
        return !rst_n || pd || model_edges < RESET_CLOCKS;
    endfunction

    task automatic model_clock();
        if (model_edges < RESET_CLOCKS) begin
            model_edges++;
            model_history.delete();
        end else begin
            model_history.push_back(model_sel);
            if (model_history.size() > OVL_BITS)
                void'(model_history.pop_front());
        end
        model_bit = model_sel;
        model_ovl = 1'b0;
        if (model_history.size() >= OVL_BITS) begin
            model_ovl = 1'b1;
            for (int back = 1; back <= OVL_BITS; back++)
                if (model_history[model_history.size() - back] != model_bit)
                    model_ovl = 1'b0;
        end
        if (model_ovl)
            ovl_clocks++;
    endtask

    task automatic model_update();
        if (!rst_n || pd) begin
            model_sel = 1'b0;
            model_bit = 1'b0;
            model_ovl = 1'b0;
            model_edges = 0;
            model_history.delete();
        end else if (!ph2) begin
            model_sel = decision();
        end
    endtask

    // CHECKS
    int failures = 0;
    int samples = 0;

    task automatic check(string where);
        bit expected_int;
        expected_int = model_int_rst();
        samples++;
        if (sel_m2 !== model_sel || bit_out !== model_bit || int_rst !== expected_int || ovl !== model_ovl) begin
            failures++;
            if (failures <= 20)
                $display("%t %s: SEL_M2 %b/%b BIT %b/%b INT_RST %b/%b OVL %b/%b (design/model)", $realtime,
                         where, sel_m2, model_sel, bit_out, model_bit, int_rst, expected_int, ovl, model_ovl);
        end
    endtask

    // STIMULUS
    // Each change is applied, the model follows, and the outputs are compared a moment later.
    // CLK events drive the pin, and the design sees it through a model of the kit's clock gate,
    // whose latch follows !PD while the pin is low, so a high pulse is never cut short.
    real now = 0.0;

    task automatic wait_until(real when);
        if (when > now) begin
            #(when - now);
            now = when;
        end
    endtask

    task automatic apply(real when, int which, logic value);
        wait_until(when);
        case (which)
            CLK:      clk_pin = value;
            PH2:      ph2 = (gate || clk) ? value : ph2_held;
            CMP:      cmp = value;
            TEST_EN:  test_en = value;
            TEST_BIT: test_bit = value;
            RST_N:    rst_n = value;
            PD: begin
                pd = value;
                if (value)
                    ph2_held = $urandom_range(0, 1);
            end
        endcase

        // clock gate
        if (!clk_pin)
            gate = !pd;
        if (clk_pin && gate && !clk && rst_n && !pd)
            model_clock();
        clk = clk_pin && gate;

        model_update();
        wait_until(when + SETTLE);
        check(name(which));
    endtask

    // A data change somewhere in the cycle, often within 3 ns of a PH2 edge.
    function automatic real change_time(real start);
        int pick;
        pick = $urandom_range(0, 3);
        case (pick)
            0: return start + PERIOD / 2 + PH2_RISE + ($urandom_range(0, 6000) - 3000.0) / 1000.0;
            1: return start + PH2_FALL + ($urandom_range(0, 6000) - 3000.0) / 1000.0;
            2: return start + PERIOD / 2 + $urandom_range(1, 15);
            default: return start + PH2_FALL + 1.0 + $urandom_range(0, 950000) / 1000.0;
        endcase
    endfunction


    function automatic string name(int which);
        case (which)
            CLK:      return "CLK";
            PH2:      return "PH2";
            CMP:      return "CMP";
            TEST_EN:  return "TEST_EN";
            TEST_BIT: return "TEST_BIT";
            RST_N:    return "RST_N";
            default:  return "PD";
        endcase
    endfunction

    real  change_when[$];
    int   change_which[$];
    logic change_value[$];
    int resets = 0;
    int power_downs[3] = '{0, 0, 0};        // entered in PH1, in a gap, in PH2
    int test_cycles = 0;

    task automatic add(real when, int which, logic value);
        change_when.push_back(when);
        change_which.push_back(which);
        change_value.push_back(value);
    endtask

    // Apply every change before the given time, earliest first, and keep the later ones.
    task automatic run_changes(real limit);
        int first;
        real when;
        forever begin
            first = -1;
            foreach (change_when[i])
                if (change_when[i] < limit && (first < 0 || change_when[i] < change_when[first]))
                    first = i;
            if (first < 0)
                break;

            // Two changes closer than the sample delay would race inside the design.
            when = change_when[first] < now + SETTLE ? now + SETTLE : change_when[first];
            apply(when, change_which[first], change_value[first]);
            change_when.delete(first);
            change_which.delete(first);
            change_value.delete(first);
        end
    endtask

    initial begin
        real start;
        int stopped;
        int down;
        int phase;
        int seed;

        seed = 20;
        void'($urandom(seed));
        model_update();
        start = 1100.0;
        add(1000.0, RST_N, 1'b1);
        stopped = 0;
        down = 0;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            // clock and phases
            if (!stopped) begin
                add(start, CLK, 1'b1);
                add(start + PH2_FALL, PH2, 1'b0);
                add(start + PERIOD / 2, CLK, 1'b0);
                add(start + PERIOD / 2 + PH2_RISE, PH2, 1'b1);
            end

            // data
            if ($urandom_range(0, 99) < 70)
                add(change_time(start), CMP, $urandom_range(0, 1));
            if ($urandom_range(0, 99) < 70)
                add(change_time(start), TEST_BIT, $urandom_range(0, 1));
            if ($urandom_range(0, 99) < 3)
                add(change_time(start), TEST_EN, $urandom_range(0, 1));
            if (test_en)
                test_cycles++;

            // resets
            // Most stop the clock as the coder's bench does and restart it about 100 ns after
            // release. Some keep it running, and release away from a rising edge.
            if (stopped) begin
                stopped--;
                if (!stopped) begin
                    add(start + 200.0, RST_N, 1'b1);
                    start = start + 200.0 + $urandom_range(80, 300) - PERIOD;
                end
            end else if (!down && $urandom_range(0, 999) < 8) begin
                resets++;
                if ($urandom_range(0, 3) == 0) begin
                    add(start + PERIOD / 2 + $urandom_range(30, 400), RST_N, 1'b0);
                    add(start + PERIOD + PERIOD / 2 + $urandom_range(30, 400), RST_N, 1'b1);
                end else begin
                    add(start + PERIOD / 2 + PH2_RISE + $urandom_range(1, 400), RST_N, 1'b0);
                    stopped = $urandom_range(1, 4);
                end
            end

            // power-down
            // Entry anywhere in the cycle. Release at least 100 ns before a CLK rise, as the SDC
            // requires, while the pin is high or low.
            if (down) begin
                down--;
                if (!down)
                    add(start + $urandom_range(50, 876), PD, 1'b0);
            end else if (!stopped && $urandom_range(0, 999) < 12) begin
                phase = $urandom_range(0, 3);
                case (phase)
                    0: add(start + PH2_FALL + $urandom_range(1, 480), PD, 1'b1);
                    1: add(start + $urandom_range(0, 4400) / 1000.0, PD, 1'b1);
                    2: add(start + PERIOD / 2 + $urandom_range(0, 19900) / 1000.0, PD, 1'b1);
                    default: add(start + PERIOD / 2 + PH2_RISE + $urandom_range(1, 460), PD, 1'b1);
                endcase
                power_downs[phase == 0 ? 0 : phase == 3 ? 2 : 1]++;
                down = $urandom_range(1, 4);
            end

            run_changes(start + PERIOD);
            start = start + PERIOD;
        end

        $display({"dm_ctrl_tb: %0d samples over %0d cycles, %0d resets, %0d power-downs (%0d in PH1, ",
                  "%0d in a gap, %0d in PH2), %0d cycles in test mode, %0d clocks with OVL"},
                 samples, CYCLES, resets, power_downs[0] + power_downs[1] + power_downs[2], power_downs[0],
                 power_downs[1], power_downs[2], test_cycles, ovl_clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
