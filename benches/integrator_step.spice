Integrator step bench: the drawn core alone, stepped by SEL_M2, loaded by the comparator's input
.include $ROOT/spice/integrator.spice
.include $ROOT/benches/coder_refs.inc
.include $ROOT/benches/comparator_load.inc

* TIMING
* The phases follow the clock generator's timing at tt: the early phase falls 4 ns before its
* phase, and the other phase rises 20 ns later. CLK itself drives nothing and marks the samples.
.param fs=1.024e6
.param tclk={1/fs}
.param trise=200n
.param tclk0=1u
.param lead=4n
.param gap=20n
.param tedge=0.5n
.param tint={tclk0+4*tclk+1n}

* SUPPLY, COMMON MODES AND BIAS
VSUP vdd 0 pwl(0 0 {trise} {vdd})
VSS vss 0 0
VCM vcm_src 0 pwl(0 0 {trise} {vdd/2})
RCM vcm_src vcm 100
CCM vcm 0 10p
VCI vcmi_src 0 pwl(0 0 {trise} 0.30)
RCI vcmi_src vcmi 100
CCI vcmi 0 10p
IBO vdd ibias_ota pwl(0 0 {trise} 5u)
RBO vdd ibias_ota 100Meg
IBC vdd ibias_cmp pwl(0 0 {trise} 5u)
RBC vdd ibias_cmp 100Meg
VIC in_src 0 pwl(0 0 {trise} {vdd/2})
RIC in_src in_cm 1k

* CLOCK PHASES
* Each phase comes from a kit inverter pair, as in the clock generator. Before the clock starts
* CLK is low, so PH2 is high, as it is during the coder's reset.
VCK clk_src 0 pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
VP1 ph1_src 0 pulse(0 {vdd} {tclk0+lead+gap} {tedge} {tedge} {tclk/2-gap} {tclk})
VP1E ph1e_src 0 pulse(0 {vdd} {tclk0+lead+gap} {tedge} {tedge} {tclk/2-gap-lead} {tclk})
VP2 ph2_src 0 pulse({vdd} 0 {tclk0+lead} {tedge} {tedge} {tclk/2+gap} {tclk})
VP2E ph2e_src 0 pulse({vdd} 0 {tclk0} {tedge} {tedge} {tclk/2+gap+lead} {tclk})
RP1 ph1_src ph1_in 1k
RP1E ph1e_src ph1e_in 1k
RP2 ph2_src ph2_in 1k
RP2E ph2e_src ph2e_in 1k
XD1A ph1_n ph1_in vdd vss sg13g2_inv_1
XD1 ph1 ph1_n vdd vss sg13g2_inv_4
XD1B ph1b ph1_in vdd vss sg13g2_inv_4
XD1EA ph1e_n ph1e_in vdd vss sg13g2_inv_1
XD1E ph1e ph1e_n vdd vss sg13g2_inv_4
XD2A ph2_n ph2_in vdd vss sg13g2_inv_1
XD2 ph2 ph2_n vdd vss sg13g2_inv_4
XD2B ph2b ph2_in vdd vss sg13g2_inv_4
XD2EA ph2e_n ph2e_in vdd vss sg13g2_inv_1
XD2E ph2e ph2e_n vdd vss sg13g2_inv_4

* STEP PATTERN AND RESET
* SEL_M2 alternates from the first clock after INT_RST falls and changes a quarter period into
* PH1, so every PH2 sees a settled bit. INT_RST falls just after a rising CLK edge, as the logic's
* flip-flop lets it.
VSL sel_src 0 pulse(0 {vdd} {tint+1.25*tclk} 2n 2n {tclk-2n} {2*tclk})
RSL sel_src sel_in 1k
XSL sel_m2 sel_in vdd vss sg13g2_buf_2
VRS rst_src 0 pwl(0 {vdd} {tint} {vdd} {tint+2n} 0)
RRS rst_src rst_in 1k
XRS int_rst rst_in vdd vss sg13g2_buf_2

* POWER-DOWN, INACTIVE
* PDB comes from PD through an inverter, as at the top.
VPD pd_src 0 0
RPD pd_src pd_in 1k
XPD pd pd_in vdd vss sg13g2_buf_2
XPDI pdb pd vdd vss sg13g2_inv_1

XDUT vdd vss outp outn vrefp vrefn vcm vcmi ibias_ota ph1 ph1b ph1e ph2 ph2b ph2e sel_m2 int_rst
+ pd pdb integrator

* NEXT STAGE
XCMP vdd vss in_cm in_cm outp outn vcmi ibias_cmp ph1 ph1b ph2 ph2b ph2e comparator_load

* Trapezoidal integration and trtol above 1 flipped decisions in the closed loop (benches/coder_rig.inc);
* the same options keep this bench's step comparable with the coder's.
.option method=gear reltol=3e-4 trtol=1

.save v(clk_src) v(outp) v(outn) v(sel_m2) v(int_rst)
* four steps, as in the coder's step bench
.tran 10n {tint+4.75*tclk} 0 50n

.control
run
let clk = v(clk_src)
let y = v(outp) - v(outn)
let sel = v(sel_m2)
let int_rst = v(int_rst)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat clk y sel int_rst
.endc
.end
