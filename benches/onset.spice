OVL onset bench: whole coder on an input whose slope grows from zero to sigma fs in 100 clocks
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_wired

* STIMULUS
* x = sigma fs (t - tint)^2 / (2 tgrow) from tint, so its slope reaches sigma fs after tgrow
.param sigmafs={2e-3*fs}
.param tgrow={100*tclk}
VIPC inp_cm 0 pwl(0 0 {trise} {vdd/2})
BIP inp_src 0 v = v(inp_cm) + (time > tint ? sigmafs*(time-tint)*(time-tint)/(4*tgrow) : 0)
RIP inp_src inp 1k
VINC inn_cm 0 pwl(0 0 {trise} {vdd/2})
BIN inn_src 0 v = v(inn_cm) - (time > tint ? sigmafs*(time-tint)*(time-tint)/(4*tgrow) : 0)
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.int_rst) v(inp_src) v(inn_src)
+ v(xdut.phc) v(xdut.xana.xcmp.outp) v(xdut.xana.xcmp.outn) v(xdut.cmp) v(ovl)
.tran 10n {tint+tgrow+tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let y = v(xdut.xana.outp) - v(xdut.xana.outn)
let x = v(inp_src) - v(inn_src)
let int_rst = v(xdut.int_rst)
let phc = v(xdut.phc)
let preamp = v(xdut.xana.xcmp.outp) - v(xdut.xana.xcmp.outn)
let cmp = v(xdut.cmp)
let ovl = v(ovl)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata onset.dat clk y x int_rst phc preamp cmp ovl
.endc
.end
