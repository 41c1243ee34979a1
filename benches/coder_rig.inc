* TIMING
* The clock is stopped through reset and starts 100 ns after RST_N rises; INT_RST then falls on
* the twelfth rising edge, at tint, where every bench's stimulus begins.
.param fs=1.024e6
.param tclk={1/fs}
.param trise=200n
.param trel=1u
.param tclk0={trel+100n}
.param tint={tclk0+11*tclk}

* SUPPLY, COMMON MODES AND BIAS
* Everything ramps up together from zero, and each deck brings its own step reference. The supply
* is driven stiff at the pins, because a series resistance there let ngspice stall on clock edges.
* The common modes come through 100 Ohm with 10 pF of decoupling, as a buffer would give them.
VSUP vdd 0 pwl(0 0 {trise} {vdd})
VSS vss 0 0
VCM vcm_src 0 pwl(0 0 {trise} {vdd/2})
RCM vcm_src vcm 100
CCM vcm 0 10p
VCI vcmi_src 0 pwl(0 0 {trise} 0.30)
RCI vcmi_src vcmi 100
CCI vcmi 0 10p

* BIAS
* The bias generator ramps up with the supply and is off while the deck's PD source (pd_src) is
* high, as an SoC's generator would be in power-down.
BBO vdd ibias_ota i = {5u} * min(time / {trise}, 1) * (1 - min(max(v(pd_src) / {vdd}, 0), 1))
RBO vdd ibias_ota 100Meg
BBC vdd ibias_cmp i = {5u} * min(time / {trise}, 1) * (1 - min(max(v(pd_src) / {vdd}, 0), 1))
RBC vdd ibias_cmp 100Meg

* CLOCK AND RESET
VCK clk_src 0 pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
RCK clk_src clk 1k
VRS rstn_src 0 pwl(0 0 {trel} 0 {trel+2n} {vdd})
RRS rstn_src rst_n 1k

* OUTPUT LOADS
* Each deck places the coder (XDUT) between these sources and these loads, and drives PD from
* its own source pd_src.
XBL bit_b bit vdd vss sg13g2_inv_1
XBW bit vss cparasitic c=30f
XOL ovl_b ovl vdd vss sg13g2_inv_1
XOW ovl vss cparasitic c=30f

* Trapezoidal integration flipped the comparator's SR latch at every trtol tried, and a trtol above
* 1 let a step jump the StrongARM's reset edge. ngspice forces trtol = 1 anyway once event-driven
* devices are present. With reltol = 1e-3 a few idle decisions within 0.2 mV of zero at the
* preamplifier output went against its sign.
.option method=gear reltol=3e-4 trtol=1

* LARGEST STEP
* Every deck's transient takes its largest step from here. With 50 ns, whole-coder runs stopped
* with 'Timestep too small' in the first step after a rising CLK edge: 6 of 280 step decks at tt
* with seeded mismatch (80 run to the eighth rising edge, 200 to the second). With 20 ns none of
* 280 with the same seeds stopped. It costs about 7% more a clock (doc/failures.rst, Numerical
* stops at rising CLK edges).
.param tstep_max=20n
