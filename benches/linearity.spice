Linearity bench: step size at five integrator output levels across -0.45 to +0.45 V
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_rig.inc

* STEP SCHEDULE
* Step j is taken in PH2 of the j-th clock after INT_RST falls; its bit and reference are set at
* tq + j tclk, a quarter period into PH1. Between the five measuring windows of eight steps the
* reference is raised to the rails, about 9.6 mV a clock, to reach the next level quickly:
*   steps   0-7   window at 0        0000 1111
*   steps   8-54  walk up 47         reference at the rails
*   steps  55-62  window at +0.45 V  1111 0000
*   steps  63-86  walk down 24
*   steps  87-94  window at +0.23 V  0000 1111
*   steps  95-143 walk down 49
*   steps 144-151 window at -0.23 V  0000 1111
*   steps 152-176 walk down 25
*   steps 177-184 window at -0.45 V  0000 1111
.param tq={tint+tclk/4}
.param vhi={vdd/2+0.125}
.param vlo={vdd/2-0.125}

* STEP REFERENCE
VRP vrefp_src 0 pwl(0 0 {trise} {vhi}
+ {tq+8*tclk} {vhi} {tq+8*tclk+20n} {vdd} {tq+55*tclk} {vdd} {tq+55*tclk+20n} {vhi}
+ {tq+63*tclk} {vhi} {tq+63*tclk+20n} {vdd} {tq+87*tclk} {vdd} {tq+87*tclk+20n} {vhi}
+ {tq+95*tclk} {vhi} {tq+95*tclk+20n} {vdd} {tq+144*tclk} {vdd} {tq+144*tclk+20n} {vhi}
+ {tq+152*tclk} {vhi} {tq+152*tclk+20n} {vdd} {tq+177*tclk} {vdd} {tq+177*tclk+20n} {vhi})
RRP vrefp_src vrefp 20
CRP vrefp 0 10p
VRN vrefn_src 0 pwl(0 0 {trise} {vlo}
+ {tq+8*tclk} {vlo} {tq+8*tclk+20n} 0 {tq+55*tclk} 0 {tq+55*tclk+20n} {vlo}
+ {tq+63*tclk} {vlo} {tq+63*tclk+20n} 0 {tq+87*tclk} 0 {tq+87*tclk+20n} {vlo}
+ {tq+95*tclk} {vlo} {tq+95*tclk+20n} 0 {tq+144*tclk} 0 {tq+144*tclk+20n} {vlo}
+ {tq+152*tclk} {vlo} {tq+152*tclk+20n} 0 {tq+177*tclk} 0 {tq+177*tclk+20n} {vlo})
RRN vrefn_src vrefn 20
CRN vrefn 0 10p

* STIMULUS
VIP inp_src 0 pwl(0 0 {trise} {vdd/2})
RIP inp_src inp 1k
VIN inn_src 0 pwl(0 0 {trise} {vdd/2})
RIN inn_src inn 1k
VTE test_en_src 0 pwl(0 0 {trise} {vdd})
RTE test_en_src test_en 1k
VTB test_bit_src 0 pwl(0 0
+ {tq+4*tclk} 0 {tq+4*tclk+2n} {vdd} {tq+8*tclk} {vdd} {tq+8*tclk+2n} 0
+ {tq+55*tclk} 0 {tq+55*tclk+2n} {vdd} {tq+59*tclk} {vdd} {tq+59*tclk+2n} 0
+ {tq+63*tclk} 0 {tq+63*tclk+2n} {vdd} {tq+87*tclk} {vdd} {tq+87*tclk+2n} 0
+ {tq+91*tclk} 0 {tq+91*tclk+2n} {vdd} {tq+144*tclk} {vdd} {tq+144*tclk+2n} 0
+ {tq+148*tclk} 0 {tq+148*tclk+2n} {vdd} {tq+177*tclk} {vdd} {tq+177*tclk+2n} 0
+ {tq+181*tclk} 0 {tq+181*tclk+2n} {vdd})
RTB test_bit_src test_bit 1k

.save v(clk_src) v(xdut.outp) v(xdut.outn) v(xdut.sel_m2) v(xdut.int_rst) v(vrefp_src) v(vrefn_src)
* the five windows and the walks between them, and no clock more
.tran 10n {tint+185.75*tclk} 0 50n

.control
run
let clk = v(clk_src)
let y = v(xdut.outp) - v(xdut.outn)
let sel = v(xdut.sel_m2)
let int_rst = v(xdut.int_rst)
let vref = v(vrefp_src) - v(vrefn_src)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata linearity.dat clk y sel int_rst vref
.endc
.end
