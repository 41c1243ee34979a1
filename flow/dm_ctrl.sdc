current_design dm_ctrl

set clk_period 976.5625

# CLOCKS
create_clock -name CLK -period $clk_period [get_ports clk]

# PH2 rises after CLK falls and the non-overlap gap, and falls as CLK rises. The rise is taken
# 12 ns after CLK's fall, the least that the comparator and the logic share at ss_cold. The fall
# is taken right on CLK's rise, which is the hardest case for the hold check from the latch to BIT.
create_clock -name PH2 -period $clk_period -waveform [list [expr {$clk_period / 2 + 12}] $clk_period] [get_ports ph2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS
# Pins come through 1 kOhm with 2 ns edges, CMP from the comparator's SR latch (nand2_1) and PH2
# from a clock generator inverter (inv_4).
set_input_transition 2.0 [get_ports {clk rst_n pd test_en test_bit}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports ph2]

# LOADS
# Outside loads hang on the same nets, so the drivers of CMP and PH2 see them too.
set_load 0.023 [get_ports clk]          ;# clock generator input and pin wiring
set_load 0.020 [get_ports {rst_n pd test_en test_bit}]
set_load 0.020 [get_ports cmp]          ;# comparator to logic wiring
set_load 0.200 [get_ports ph2]          ;# phase line and its switches
set_load 0.003 [get_ports {bit_out sel_m2 ovl}]    ;# sg13g2_buf_2 input
set_load 0.009 [get_ports int_rst]      ;# sg13g2_buf_4 input and 5 fF of wiring

# INPUTS
# TEST_EN changes a quarter period after CLK rises. RST_N is asynchronous, but the clock starts
# only 100 ns after its release, which bounds recovery.
set_input_delay -clock CLK -max [expr {$clk_period / 4}] [get_ports test_en]
set_input_delay -clock CLK -min 0 [get_ports test_en]
set_input_delay -clock CLK -max [expr {$clk_period - 100}] [get_ports rst_n]
set_input_delay -clock CLK -min 0 [get_ports rst_n]

# PD is asynchronous at the registers too, but its fall opens the clock gate in front of clk,
# which passes the very next CLK rise. Its release is therefore timed against CLK like RST_N's,
# and it must come at least 100 ns before that edge.
set_input_delay -clock CLK -max [expr {$clk_period - 100}] [get_ports pd]
set_input_delay -clock CLK -min 0 [get_ports pd]

# RST_N and PD reach the SEL_M2 latch through both its enable and its data. Either order of the two
# at release leaves a value that INT_RST masks for 12 clocks, so these paths are false.
set_false_path -from [get_ports {rst_n pd}] -to [get_clocks PH2]

# RST_N and PD raise INT_RST directly while the clock is stopped, and at release the count keeps
# INT_RST high, so that path has no clocked budget.
set_false_path -from [get_ports {rst_n pd}] -to [get_ports int_rst]

# OUTPUTS
# BIT, OVL and INT_RST must settle within the half period that follows the CLK edge.
set_output_delay -clock CLK -max [expr {$clk_period / 2}] [get_ports {bit_out ovl int_rst}]
set_output_delay -clock CLK -min 0 [get_ports {bit_out ovl int_rst}]

# GAP
# CMP is valid 8 ns after the strobe, and SEL_M2 must be valid when PH2 rises 12 ns after it,
# which leaves the logic 4 ns. Both edges are counted from CLK's fall, because the clock
# generator delays the strobe and PH2 alike. TEST_BIT stands in for CMP and gets the same budget.
# A port-to-port set_max_delay would match no path, because the timer splits paths at the
# transparent latch.
set_input_delay -clock CLK -clock_fall -max 8 [get_ports {cmp test_bit}]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports {cmp test_bit}]
set_output_delay -clock PH2 -max 0 [get_ports sel_m2]

# SEL_M2 must hold until PH2 falls
set_output_delay -clock PH2 -clock_fall -min 0 -add_delay [get_ports sel_m2]
