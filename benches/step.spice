Step bench: integrator walked open loop by TEST_BIT through the real logic and switches
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc
.include $ROOT/benches/coder_open.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_open

* STIMULUS
* TEST_BIT alternates from the first clock after INT_RST falls and changes a quarter period into
* PH1, so every PH2 sees a settled bit.
VIP inp_src 0 pwl(0 0 {trise} {vdd/2})
RIP inp_src inp 1k
VIN inn_src 0 pwl(0 0 {trise} {vdd/2})
RIN inn_src inn 1k
VTE test_en_src 0 pwl(0 0 {trise} {vdd})
RTE test_en_src test_en 1k
VTB test_bit_src 0 pulse(0 {vdd} {tint+1.25*tclk} 2n 2n {tclk-2n} {2*tclk})
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(xdut.outp) v(xdut.outn) v(xdut.sel_m2) v(xdut.int_rst)
* Four steps, two each way, give theta within 0.01 points of an eight-step run (2.125 against
* 2.116% at tt), because the transient has no noise. The 12 reset clocks before them are the
* logic's own and cannot be cut.
.tran 10n {tint+4.75*tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let y = v(xdut.outp) - v(xdut.outn)
let sel = v(xdut.sel_m2)
let int_rst = v(xdut.int_rst)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat clk y sel int_rst
.endc
.end
