.subckt dm_logic VDD VSS CLK RST_N CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST

* CLOCK AND RESET FANOUT
XCKBUF clk_i CLK VDD VSS sg13g2_buf_2                  $ six flops, CLK arrives through 1 kOhm
XRSTBUF rst_n_i RST_N VDD VSS sg13g2_buf_2             $ seven reset pins
XW1 clk_i VSS cparasitic c=10f
XW2 rst_n_i VSS cparasitic c=10f

* BIT SELECT
* The latch is transparent while PH2 is low, so SEL_M2 holds through the
* transfer and follows CMP from the strobe onwards.
XMUX sel_d CMP TEST_BIT TEST_EN VDD VSS sg13g2_mux2_1   $ one latch input
XLAT sel_q sel_d PH2 rst_n_i VDD VSS sg13g2_dllrq_1     $ drives the buffer and one flop
XSELBUF SEL_M2 sel_q VDD VSS sg13g2_buf_2              $ two NAND2 inputs and 30 fF in the integrator

* OUTPUT BIT
XBITREG bit_q clk_i sel_q rst_n_i VDD VSS sg13g2_dfrbpq_1  $ one buffer input
XBITBUF BIT bit_q VDD VSS sg13g2_buf_2                     $ 50 fF pin load

* RESET COUNTER
* Counts 0 to 12 from the first CLK edge after RST_N rises and then holds.
* INT_RST comes straight from a flop so that the count decode cannot glitch it.
XC0 count0 clk_i next0 rst_n_i VDD VSS sg13g2_dfrbpq_1     $ minimum size, 1 MHz
XC1 count1 clk_i next1 rst_n_i VDD VSS sg13g2_dfrbpq_1     $ as XC0
XC2 count2 clk_i next2 rst_n_i VDD VSS sg13g2_dfrbpq_1     $ as XC0
XC3 count3 clk_i next3 rst_n_i VDD VSS sg13g2_dfrbpq_1     $ as XC0
XN0 next0 count0 done VDD VSS sg13g2_nor2_1                $ bit 0 stops once done, the others follow
XN1 next1 count1 count0 VDD VSS sg13g2_xor2_1              $ minimum size
XA01 carry1 count0 count1 VDD VSS sg13g2_and2_1            $ minimum size
XN2 next2 count2 carry1 VDD VSS sg13g2_xor2_1              $ minimum size
XA012 carry2 count0 count1 count2 VDD VSS sg13g2_and3_1    $ minimum size
XN3 next3 count3 carry2 VDD VSS sg13g2_xor2_1              $ minimum size

* ELEVEN DETECT AND DONE FLAG
XA11 eleven count3 count1 count0 VDD VSS sg13g2_and3_1     $ 1011 is the only state with these bits set
XDN done_d done eleven VDD VSS sg13g2_or2_1                $ done holds itself until reset
XDONE done int_rst_q clk_i done_d rst_n_i VDD VSS sg13g2_dfrbp_1  $ Q_N gives INT_RST high in reset
XRSTOUT INT_RST int_rst_q VDD VSS sg13g2_buf_4             $ 100 fF of switch gates

.ends dm_logic
