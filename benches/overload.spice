Overload bench: 400 Hz at 0.6 V peak differential for half a period, then idle
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_wired

* STIMULUS
* Half a period of the tone from tint, beyond the 0.45 V swing from clock 346 to 934. It ends at
* its zero crossing and the input then rests at zero for 100 clocks.
.param fsig=400
.param apk=0.6
.param tstop={tint+0.5/fsig}
VIPC inp_cm 0 pwl(0 0 {trise} {vdd/2})
BIP inp_src 0 v = v(inp_cm) + (time > tint && time < tstop ? apk/2*sin(2*pi*fsig*(time-tint)) : 0)
RIP inp_src inp 1k
VINC inn_cm 0 pwl(0 0 {trise} {vdd/2})
BIN inn_src 0 v = v(inn_cm) - (time > tint && time < tstop ? apk/2*sin(2*pi*fsig*(time-tint)) : 0)
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.int_rst) v(inp_src) v(inn_src)
+ v(xdut.phc) v(xdut.xana.xcmp.outp) v(xdut.xana.xcmp.outn) v(xdut.cmp) v(ovl)
.tran 10n {tstop+100*tclk} 0 {tstep_max}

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
wrdata overload.dat clk y x int_rst phc preamp cmp ovl
.endc
.end
