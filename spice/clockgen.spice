.subckt clockgen VDD VSS CLK PD GCLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC

* CLOCK GATE
* PD stops GCLK in the kit clock gate, which opens its latch only while CLK is
* low, so PH1 and the logic start and stop on whole clock pulses.
XPDN run PD VDD VSS sg13g2_inv_1                        $ PD arrives through 1 kOhm
XCG GCLK CLK run VDD VSS sg13g2_lgcp_1
XC1B clk1_b GCLK VDD VSS sg13g2_inv_1

* PHASE 2 CLOCK
* clk2 is CLK low, armed by a GCLK pulse in the clock high before it, so PH2
* only follows a whole PH1 and the coder enters power-down after a whole clock.
* A rising CLK without GCLK disarms it. GCLK rises two gates after CLK, so
* arm2 drops for a few gates at every rising edge, while CLK holds clk2 low.
* Nothing here switches in power-down, where arm2 stays low.
* CLK sits on XCK2's pin A, at the rail end of the PMOS stack, so that the
* stack node is held at VDD in power-down. On pin B it floated near mid-rail
* and the bench stopped with 'Timestep too small' at the next CLK edge.
XARM arm2 CLK clk1_b arm2_n VDD VSS sg13g2_a21oi_1
XARMN arm2_n arm2 GCLK VDD VSS sg13g2_nor2_1
XCK2 clk2 CLK arm2_n VDD VSS sg13g2_nor2_1
XC2B clk2_b clk2 VDD VSS sg13g2_inv_1

* NON-OVERLAP LOOP
* Each phase may start only after the other phase's complement output has
* been high for the gap, so the gap includes the far driver's delay.
XGR1 gap1_hold PH1B VDD VSS sg13g2_inv_2                $ drives the rppd, inv_2 so its NMOS stays small against 41 kOhm at ss
XGR2 gap2_hold PH2B VDD VSS sg13g2_inv_2                $ as XGR1
XGAP1 gap1_hold ph1b_n ready1 ready1_n VDD VSS clockgen_delay rlen=78u cw=14u  $ 41 kOhm and 0.3 pF, gap 17 ns at tt as drawn; 78u, not 87.6u, makes up for the layout's wiring on the RC, sense and output nodes
XGAP2 gap2_hold ph2b_n ready2 ready2_n VDD VSS clockgen_delay rlen=78u cw=14u  $ as XGAP1

* LATE PHASES
* The late phase falls one delay after its early phase. The delay starts
* from an inverter beside PHxE's driver, so the lead is the element alone.
XLR1 late1_hold p1_sel_n VDD VSS sg13g2_inv_2           $ as XGR1
XLR2 late2_hold p2_sel_n VDD VSS sg13g2_inv_2           $ as XGR1
XLATE1 late1_hold late1_hold late1 late1_n VDD VSS clockgen_delay rlen=31u cw=8u  $ 16 kOhm and 0.1 pF, lead 3.7 ns at tt as drawn; 31u, not 40u, as for XGAP1
XLATE2 late2_hold late2_hold late2 late2_n VDD VSS clockgen_delay rlen=31u cw=8u  $ as XLATE1

* PHASE LOGIC
* Every output is one gate and one driver away from the clock or from a
* delay element, so the outputs of an edge switch together and share their
* time points. The late phase is the early one ORed with the late element
* still running.
* The input that switches last sits on the transistor next to the output:
* pin A of a NAND, B of a NOR, A1 of the a21oi and A2 of the o21ai. The stack
* node then sits at its rail when the timed edge arrives. In the other order
* it floated near VDD - Vth, and whole-coder transients stopped on these
* edges with 'Timestep too small'.
XSEL1 p1_sel_n ready2 GCLK VDD VSS sg13g2_nand2_1
XSELB1 p1_sel clk1_b ready2_n VDD VSS sg13g2_nor2_1
XPL1 ph1_n ready2 GCLK late1_n VDD VSS sg13g2_a21oi_1
XPLB1 ph1b_n clk1_b ready2_n late1 VDD VSS sg13g2_o21ai_1

XSEL2 p2_sel_n ready1 clk2 VDD VSS sg13g2_nand2_1
XSELB2 p2_sel clk2_b ready1_n VDD VSS sg13g2_nor2_1
XPL2 ph2_n ready1 clk2 late2_n VDD VSS sg13g2_a21oi_1
XPLB2 ph2b_n clk2_b ready1_n late2 VDD VSS sg13g2_o21ai_1

* PHC follows PH1EB while the clock runs. It is taken from clk2 rather than
* clk1_b so that it is low, with the comparator in reset, in power-down.
XSELC phc_n clk2 ready2_n VDD VSS sg13g2_nor2_1

* OUTPUT DRIVERS
* 200 fF each
XPH1E PH1E p1_sel_n VDD VSS sg13g2_inv_4                $ 200 fF edge under 1 ns at ss_cold
XPH1EB PH1EB p1_sel VDD VSS sg13g2_inv_4                $ as XPH1E
XPHC PHC phc_n VDD VSS sg13g2_inv_2                     $ 100 fF, half the drive of inv_4
XPH1 PH1 ph1_n VDD VSS sg13g2_inv_4                     $ as XPH1E
XPH1B PH1B ph1b_n VDD VSS sg13g2_inv_4                  $ as XPH1E

XPH2E PH2E p2_sel_n VDD VSS sg13g2_inv_4                $ as XPH1E
XPH2EB PH2EB p2_sel VDD VSS sg13g2_inv_4                $ as XPH1E
XPH2 PH2 ph2_n VDD VSS sg13g2_inv_4                     $ as XPH1E
XPH2B PH2B ph2b_n VDD VSS sg13g2_inv_4                  $ as XPH1E

.ends clockgen

* DELAY ELEMENT
* Y rises td after HOLD falls, and YB falls with it. HOLD drives the rppd
* itself, so no switch sits between the resistor and the rail. CLEAR high
* pulls the sense node low and resets Y within a few gate delays, while
* HOLD high recharges the capacitor through the rppd off the timed edges.
* The sense stage trips near the NMOS threshold, which rises at ss_cold and
* falls at ff_hot. That offsets the rppd and cmim corners (about +-20% on
* RC).
.subckt clockgen_delay HOLD CLEAR Y YB VDD VSS rlen=100u cw=10u
XR node HOLD VSS rppd w=0.5u l={rlen}                  $ low TC, the length sets td
XC node VSS cap_cmim w={cw} l={cw}                     $ sets td with the rppd
XSP sense node VDD VDD sg13_lv_pmos w=1.8u l=1u       $ W/L of 1.8 against 92 puts the trip near Vthn
XSN sense node VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ wide, so the sense edge is fast at ss_cold
XCLR sense CLEAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ beats XSP while the node recharges, little drain on the sense node
XIP YB sense VDD VDD sg13_lv_pmos w=0.84u l=0.13u     $ light first stage, as in buf_1
XIN YB sense VSS VSS sg13_lv_nmos w=0.55u l=0.13u     $ as XIP
XIY Y YB VDD VSS sg13g2_inv_1
.ends clockgen_delay
