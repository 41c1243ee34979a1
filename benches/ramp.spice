Ramp bench: whole coder tracking a 1 V/ms differential ramp
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_wired

* STIMULUS
* the ramp starts from zero where INT_RST falls and climbs 1 V/ms differential, 0.5 V/ms a side
.param tend={tint+205*tclk}
VIP inp_src 0 pwl(0 0 {trise} {vdd/2} {tint} {vdd/2} {tend} {vdd/2+0.5e3*(tend-tint)})
RIP inp_src inp 1k
VIN inn_src 0 pwl(0 0 {trise} {vdd/2} {tint} {vdd/2} {tend} {vdd/2-0.5e3*(tend-tint)})
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.int_rst) v(inp_src) v(inn_src)
+ v(xdut.phc) v(xdut.xana.xcmp.outp) v(xdut.xana.xcmp.outn) v(xdut.cmp)
* the row judges clocks 20 to 200 after INT_RST falls
.tran 10n {tint+201*tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let y = v(xdut.xana.outp) - v(xdut.xana.outn)
let x = v(inp_src) - v(inn_src)
let int_rst = v(xdut.int_rst)
let phc = v(xdut.phc)
let preamp = v(xdut.xana.xcmp.outp) - v(xdut.xana.xcmp.outn)
let cmp = v(xdut.cmp)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramp.dat clk y x int_rst phc preamp cmp
.endc
.end
