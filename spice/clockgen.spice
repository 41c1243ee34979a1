.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC

* CLOCK INPUT
XCKB clk_b CLK VDD VSS sg13g2_inv_1                     $ CLK arrives through 1 kOhm, small input load
XCKT clk_t clk_b VDD VSS sg13g2_inv_1                   $ true clock for phase 1
XW1 clk_b VSS cparasitic c=5f
XW2 clk_t VSS cparasitic c=5f

* NON-OVERLAP LOOP
* Each phase may start only after the other phase's complement output has
* been high for the gap, so the gap includes the far driver's delay.
* In every NAND below, the input that switches last goes to pin A, next to
* the output, and the earlier one to pin B. The stack node then sits at VSS
* when the timed edge arrives. In the other order it floated near VDD - Vth,
* and whole-coder transients stopped on these edges with 'Timestep too small'.
XSEL1 p1_sel_n ready2 clk_t VDD VSS sg13g2_nand2_1      $ drives three small gates
XSEL2 p2_sel_n ready1 clk_b VDD VSS sg13g2_nand2_1      $ drives three small gates
XGAP1 PH1B ready1 VDD VSS clockgen_delay rlen=88u cw=14u    $ 46 kOhm and 0.3 pF, gap 18 ns at tt
XGAP2 PH2B ready2 VDD VSS clockgen_delay rlen=88u cw=14u    $ same as XGAP1
XW3 ready1 VSS cparasitic c=5f
XW4 ready2 VSS cparasitic c=5f

* EARLY PHASES
* The late phase is the OR of the early one and its copy delayed on the
* falling edge. The early path uses the same NAND with one input tied
* high, so both rise through one pull-up.
XLATE1 p1_sel_n p1_late_n VDD VSS clockgen_delay rlen=44u cw=8u  $ 23 kOhm and 0.1 pF, 4 ns
XLATE2 p2_sel_n p2_late_n VDD VSS clockgen_delay rlen=44u cw=8u  $ same as XLATE1
XPH1I ph1_i p1_late_n p1_sel_n VDD VSS sg13g2_nand2_1    $ drives one inv_4 and one inv_1
XPH1EI ph1e_i p1_sel_n VDD VDD VSS sg13g2_nand2_1        $ matches XPH1I
XPH2I ph2_i p2_late_n p2_sel_n VDD VSS sg13g2_nand2_1    $ as XPH1I
XPH2EI ph2e_i p2_sel_n VDD VDD VSS sg13g2_nand2_1        $ as XPH1EI

* OUTPUT DRIVERS
* 200 fF each. The true output takes one more stage than the complement,
* about 60 ps of skew at tt.
XPH1P ph1_n ph1_i VDD VSS sg13g2_inv_1                  $ pre-driver for inv_4
XPH1 PH1 ph1_n VDD VSS sg13g2_inv_4                     $ 200 fF edge under 1 ns at ss_cold
XPH1B PH1B ph1_i VDD VSS sg13g2_inv_4                   $ as XPH1
XPH1EP ph1e_n ph1e_i VDD VSS sg13g2_inv_1               $ as XPH1P
XPH1E PH1E ph1e_n VDD VSS sg13g2_inv_4                  $ as XPH1
XPH1EB PH1EB ph1e_i VDD VSS sg13g2_inv_4                $ as XPH1
XPHC PHC ph1e_i VDD VSS sg13g2_inv_2                    $ 100 fF, half the drive of inv_4

XPH2P ph2_n ph2_i VDD VSS sg13g2_inv_1                  $ as XPH1P
XPH2 PH2 ph2_n VDD VSS sg13g2_inv_4                     $ as XPH1
XPH2B PH2B ph2_i VDD VSS sg13g2_inv_4                   $ as XPH1
XPH2EP ph2e_n ph2e_i VDD VSS sg13g2_inv_1               $ as XPH1P
XPH2E PH2E ph2e_n VDD VSS sg13g2_inv_4                  $ as XPH1
XPH2EB PH2EB ph2e_i VDD VSS sg13g2_inv_4                $ as XPH1

.ends clockgen

* DELAY ELEMENT
* Y rises td after A rises and falls within a few gate delays after A falls.
* The sense stage trips near the NMOS threshold, which rises at ss_cold and
* falls at ff_hot. That offsets the rppd and cmim corners (about +-20% on
* RC), and td stays within 2 to 7% of typical.
.subckt clockgen_delay A Y VDD VSS rlen=100u cw=10u
XPU node A VDD VDD sg13_lv_pmos w=1u l=0.13u          $ recharges the cap in a few ns, off the timed edge
XPD tail A VSS VSS sg13_lv_nmos w=2u l=0.13u          $ 1 kOhm on, small against the rppd
XR node tail VSS rppd w=0.5u l={rlen}                  $ low TC, the length sets td
XC node VSS cap_cmim w={cw} l={cw}                     $ sets td with the rppd
XSP sense node VDD VDD sg13_lv_pmos w=1.8u l=1u       $ W/L of 1.8 against 92 puts the trip near Vthn
XSN sense node VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ wide, so the sense edge is fast at ss_cold
XBUF Y sense VDD VSS sg13g2_buf_1                      $ restores a sharp edge
.ends clockgen_delay
