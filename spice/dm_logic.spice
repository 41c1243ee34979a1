.subckt dm_logic VDD VSS CLK RST_N PD CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST OVL

* INPUT BRIDGES
* One threshold at mid-supply, so a slow edge reaches the RTL as a single transition and never
* as 0 to x to 1, which Icarus would take as two rising edges.
.model dm_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.3n fall_delay=0.3n)
AIN [CLK RST_N PD CMP PH2 TEST_EN TEST_BIT] [clk_d rst_n_d pd_d cmp_d ph2_d test_en_d test_bit_d] dm_logic_in

* RTL
* The model dm_ctrl_rtl is in dm_ctrl_cosim.inc, which benches/coder_wiring.inc includes. A deck of
* dm_logic alone includes it itself. Icarus hands d_cosim the module's inputs in declaration order
* and then its outputs, so both lists follow the port order of rtl/dm_ctrl.sv.
ARTL [clk_d rst_n_d pd_d cmp_d ph2_d test_en_d test_bit_d] [bit_d sel_m2_d int_rst_d ovl_d] dm_ctrl_rtl

* OUTPUT BRIDGES AND BUFFERS
* Each bridge drives one kit buffer's input only.
.model dm_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
AOUT [bit_d sel_m2_d int_rst_d ovl_d] [bit_a sel_m2_a int_rst_a ovl_a] dm_logic_out
XBB BIT bit_a VDD VSS sg13g2_buf_2                     $ output pin
XBO OVL ovl_a VDD VSS sg13g2_buf_2                     $ output pin
XBS SEL_M2 sel_m2_a VDD VSS sg13g2_buf_2               $ two NAND2 inputs and 30 fF of wiring
XBR INT_RST int_rst_a VDD VSS sg13g2_buf_4             $ 100 fF of switch gates

* INPUT LOADS
* Pin capacitance of the cells that the RTL maps to, from the kit's typical Liberty.
XLCK CLK VSS cparasitic c=28f                           $ ten flip-flop clocks
XLRN RST_N VSS cparasitic c=2f                          $ the gate that joins it with PD
XLPD PD VSS cparasitic c=3f                             $ the gate that joins it with RST_N
XLCM CMP VSS cparasitic c=3f                            $ one mux input
XLP2 PH2 VSS cparasitic c=3f                            $ the latch's NAND2 input
XLTE TEST_EN VSS cparasitic c=5f                        $ mux select
XLTB TEST_BIT VSS cparasitic c=3f                       $ one mux input

* WIRING
XW1 CLK VSS cparasitic c=5f
XW2 int_rst_a VSS cparasitic c=5f

.ends dm_logic
