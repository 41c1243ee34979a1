.subckt dm_logic VDD VSS CLK RST_N CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST

* BIT SELECT
* The latch is transparent while PH2 is low, so SEL_M2 holds through the
* transfer and follows CMP from the strobe onwards.
XMUX sel_d CMP TEST_BIT TEST_EN VDD VSS sg13g2_mux2_1   $ one latch input
XLAT SEL_M2 sel_d PH2 RST_N VDD VSS sg13g2_dllrq_1      $ two NAND2 inputs, a flop and 30 fF of wiring

* OUTPUT BIT
XBITREG BIT CLK SEL_M2 RST_N VDD VSS sg13g2_dfrbpq_1    $ 50 fF pin load

* RESET COUNTER
* A four-bit ripple counter clocked by CLK while hold is high. hold is meant
* to fall at a count of 12 (1100) and gate the clock off until the next reset.
* In the whole coder it fell after 8 edges, most likely a decode glitch at the
* 7-to-8 carry (doc/failures.rst), so this counter must still be mended.
XCG count_clk CLK hold VDD VSS sg13g2_and2_1            $ minimum size
XC0 count0 count_clk next0 RST_N VDD VSS sg13g2_dfrbpq_1
XI0 next0 count0 VDD VSS sg13g2_inv_1                   $ toggles bit 0, clocks bit 1
XC1 count1 next0 next1 RST_N VDD VSS sg13g2_dfrbpq_1
XI1 next1 count1 VDD VSS sg13g2_inv_1
XC2 count2 next1 next2 RST_N VDD VSS sg13g2_dfrbpq_1
XI2 next2 count2 VDD VSS sg13g2_inv_1
XC3 count3 next2 next3 RST_N VDD VSS sg13g2_dfrbpq_1
XI3 next3 count3 VDD VSS sg13g2_inv_1
XDN hold count3 count2 VDD VSS sg13g2_nand2_1          $ low at twelve
XRO INT_RST hold VDD VSS sg13g2_buf_4                   $ 100 fF of switch gates

* WIRING
XW1 count_clk VSS cparasitic c=5f
XW2 hold VSS cparasitic c=5f

.ends dm_logic
