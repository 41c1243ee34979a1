Wake bench: whole coder coding a sine enters power-down in PH1 and leaves it
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit
+ ovl dm_coder_wired

* POWER-DOWN
* PD rises a quarter period after a rising CLK edge, in PH1, 20 clocks after INT_RST first falls.
* It falls 0.4 period before a rising edge, and the 12 clocks of INT_RST that follow end at tawake.
.param tsleep={tclk0+31.25*tclk}
.param twake={tclk0+37.6*tclk}
.param tawake={tclk0+49*tclk}
VPD pd_src 0 pwl(0 0 {tsleep} 0 {tsleep+2n} {vdd} {twake} {vdd} {twake+2n} 0)
RPD pd_src pd 1k

* STIMULUS
* The sine bench's tone and amplitude, timed to cross zero upwards at the first sample after
* INT_RST falls again, so that the wake-up is judged on tracking as the start-up is.
.param fsig=3.2k
.param apk={2e-3*fs/(2*3.14159265*fsig)/2}
.param tzero={tawake+0.5*tclk}
VIPC inp_cm 0 pwl(0 0 {trise} {vdd/2})
BIP inp_src 0 v = v(inp_cm) + apk/2*sin(2*pi*fsig*(time-tzero))
RIP inp_src inp 1k
VINC inn_cm 0 pwl(0 0 {trise} {vdd/2})
BIN inn_src 0 v = v(inn_cm) - apk/2*sin(2*pi*fsig*(time-tzero))
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k

.save v(clk_src) v(pd_src) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.xint.vgp)
+ v(xdut.xana.xint.vgn) v(inp_src) v(inn_src) v(bit) v(ovl) v(vcm) v(vcmi) v(xdut.phc)
+ v(xdut.xana.xcmp.outp) v(xdut.xana.xcmp.outn) v(xdut.cmp) v(xdut.int_rst)
* 22 clocks after the second release leave the row's 20 and two to confirm the tracking
.tran 10n {tawake+22*tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let pd = v(pd_src)
let y = v(xdut.xana.outp) - v(xdut.xana.outn)
let x = v(inp_src) - v(inn_src)
let bit = v(bit)
let ovl = v(ovl)
let out_cm = (v(xdut.xana.outp) + v(xdut.xana.outn)) / 2
let vg_cm = (v(xdut.xana.xint.vgp) + v(xdut.xana.xint.vgn)) / 2
let vcm = v(vcm)
let vcmi = v(vcmi)
let phc = v(xdut.phc)
let preamp = v(xdut.xana.xcmp.outp) - v(xdut.xana.xcmp.outn)
let cmp = v(xdut.cmp)
let int_rst = v(xdut.int_rst)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat clk pd y x bit ovl out_cm vg_cm vcm vcmi phc preamp cmp int_rst
.endc
.end
