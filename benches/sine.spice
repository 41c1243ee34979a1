Sine bench: whole coder on a 3.2 kHz sine 6 dB below overload, with its power
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_wired

* STIMULUS
* overload at 3.2 kHz is sigma fs / (2 pi f) = 0.102 V peak differential; half of it is applied
.param fsig=3.2k
.param apk={2e-3*fs/(2*3.14159265*fsig)/2}
VIPC inp_cm 0 pwl(0 0 {trise} {vdd/2})
VIP inp_src inp_cm sin(0 {apk/2} {fsig} {tint})
RIP inp_src inp 1k
VINC inn_cm 0 pwl(0 0 {trise} {vdd/2})
VIN inn_src inn_cm sin(0 {-apk/2} {fsig} {tint})
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.int_rst) v(inp_src) v(inn_src) v(vdd)
+ i(vsup) i(vrp) i(vrn) i(vcm) i(vci)
+ v(xdut.phc) v(xdut.xana.xcmp.outp) v(xdut.xana.xcmp.outn) v(xdut.cmp) v(ovl)
* the row judges clocks 20 to 320, one period of 3.2 kHz
.tran 10n {tint+321*tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let y = v(xdut.xana.outp) - v(xdut.xana.outn)
let x = v(inp_src) - v(inn_src)
let int_rst = v(xdut.int_rst)
let vsup = v(vdd)
let isup = i(vsup)
let irefp = i(vrp)
let irefn = i(vrn)
let icm = i(vcm)
let icmi = i(vci)
let phc = v(xdut.phc)
let preamp = v(xdut.xana.xcmp.outp) - v(xdut.xana.xcmp.outn)
let cmp = v(xdut.cmp)
let ovl = v(ovl)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine.dat clk y x int_rst vsup isup irefp irefn icm icmi phc preamp cmp ovl
.endc
.end
