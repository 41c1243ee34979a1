Idle bench: whole coder from power-up with the input at VCM
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_wired

* STIMULUS
VIP inp_src 0 pwl(0 0 {trise} {vdd/2})
RIP inp_src inp 1k
VIN inn_src 0 pwl(0 0 {trise} {vdd/2})
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(rstn_src) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.xint.vgp) v(xdut.xana.xint.vgn)
+ v(inp_src) v(inn_src) v(bit) v(vcm) v(vcmi)
+ v(xdut.phc) v(xdut.xana.xcmp.outp) v(xdut.xana.xcmp.outn) v(xdut.cmp) v(xdut.int_rst) v(vdd)
* 250 clocks leave about 225 after reset and start-up, at least four idle periods of 49 clocks, so
* theta from the double ones spans three intervals or more and reads within 0.02 points
.tran 10n {tclk0+250*tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let rst_n = v(rstn_src)
let y = v(xdut.xana.outp) - v(xdut.xana.outn)
let x = v(inp_src) - v(inn_src)
let bit = v(bit)
let out_cm = (v(xdut.xana.outp) + v(xdut.xana.outn)) / 2
let vg_cm = (v(xdut.xana.xint.vgp) + v(xdut.xana.xint.vgn)) / 2
let vcm = v(vcm)
let vcmi = v(vcmi)
let phc = v(xdut.phc)
let preamp = v(xdut.xana.xcmp.outp) - v(xdut.xana.xcmp.outn)
let cmp = v(xdut.cmp)
let int_rst = v(xdut.int_rst)
let vsup = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata idle.dat clk rst_n y x bit out_cm vg_cm vcm vcmi phc preamp cmp int_rst vsup
.endc
.end
