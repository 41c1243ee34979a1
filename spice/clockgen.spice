.subckt clockgen VDD VSS CLK PD GCLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC

* CLOCK GATE
* PD stops GCLK in the kit clock gate, which opens its latch only while CLK is
* low, so PH1 and the logic start and stop on whole clock pulses.
XPDN run PD VDD VSS sg13g2_inv_1                        $ PD arrives through 1 kOhm
XCG GCLK CLK run VDD VSS sg13g2_lgcp_1
XC1B clk1_b GCLK VDD VSS sg13g2_inv_1
XW1 clk1_b VSS cparasitic c=5f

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
XW2 clk2 VSS cparasitic c=5f
XW3 clk2_b VSS cparasitic c=5f

* NON-OVERLAP LOOP
* Each phase may start only after the other phase's complement output has
* been high for the gap, so the gap includes the far driver's delay. The gap
* is the length of the other phase times a capacitor ratio.
XGR1 gap1_hold PH1B VDD VSS sg13g2_inv_2                $ drives the rppd, inv_2 so its NMOS stays small against 46 kOhm at ss
XGR2 gap2_hold PH2B VDD VSS sg13g2_inv_2                $ as XGR1
XGAP1 gap1_hold ready1 ready1_n VDD VSS clockgen_ratio cs=6.3u ms=2  $ 60 fF against 1 pF
XGAP2 gap2_hold ready2 ready2_n VDD VSS clockgen_ratio cs=6.3u ms=2  $ as XGAP1

* LATE PHASES
* The late phase falls one delay after its early phase. The delay starts
* from an inverter beside PHxE's driver, so the lead is the element alone,
* timed from the early phase's length by the same capacitor ratio as the gap.
XLR1 late1_hold p1_sel_n VDD VSS sg13g2_inv_2           $ as XGR1
XLR2 late2_hold p2_sel_n VDD VSS sg13g2_inv_2           $ as XGR1
XLATE1 late1_hold late1 late1_n VDD VSS clockgen_ratio cs=3.9u ms=8  $ 23 fF against 1 pF
XLATE2 late2_hold late2 late2_n VDD VSS clockgen_ratio cs=3.9u ms=8  $ as XLATE1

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

* RATIO DELAY ELEMENT
* Y rises after HOLD falls by the length of the last HOLD pulse times the
* ramp capacitor over ms times the reference capacitor. While HOLD is high, a unit PMOS charges the reference
* capacitor and the inverter is auto-zeroed with the plate on it. When HOLD
* falls, ms units charge the ramp capacitor from zero with the plate on it,
* and the inverter fires when the ramp reaches the held voltage. Both ramps
* start from zero on matched sources, so the delay is a capacitor ratio.
.subckt clockgen_ratio HOLD Y YB VDD VSS cb=25.8u cs=5.5u ms=8
XHB holdb HOLD VDD VSS sg13g2_inv_1

* REFERENCE RAMP
XSB big holdb VDD VDD sg13_lv_pmos w=0.15u l=4u        $ unit source, about 1 uA at tt
XRB big holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB big VSS cap_cmim w={cb} l={cb}
XPB plate HOLD big VSS sg13_lv_nmos w=0.3u l=0.13u

* TIMED RAMP
XSS ramp HOLD VDD VDD sg13_lv_pmos w=0.15u l=4u m={ms}
XRS ramp HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCS ramp VSS cap_cmim w={cs} l={cs}
XPS plate holdb ramp VSS sg13_lv_nmos w=0.3u l=0.13u

* AUTO-ZEROED INVERTER
XCC plate sense cap_cmim w=2.6u l=2.6u                 $ 10 fF
XAZ sense HOLD out VSS sg13_lv_nmos w=0.15u l=0.13u
XIP out sense VDD VDD sg13_lv_pmos w=0.3u l=0.5u       $ long, to keep the auto-zero current low
XIN out sense VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKP sense out VDD VDD sg13_lv_pmos w=0.15u l=4u        $ weak keeper, holds the fired state
XY Y HOLD out VDD VSS sg13g2_nor2_1
XYB YB Y VDD VSS sg13g2_inv_1
.ends clockgen_ratio
