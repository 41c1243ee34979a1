Linearity bench: step size at five integrator output levels across -0.45 to +0.45 V
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_open.inc

* CODER
XDUT vdd vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit bit ovl
+ dm_coder_open

* STEP SCHEDULE
* Step j is taken in PH2 of the j-th clock after INT_RST falls; its bit and reference are set at
* tq + j tclk, a quarter period into PH1. A window's last step shares its sample interval with the
* next reference change, so only its first four steps count, two each way. Between the five
* windows the reference is raised to the rails, about 9.6 mV a clock, to reach the next level
* quickly:
*   steps   0-4   window at 0        0011 0
*   steps   5-51  walk up 47         reference at the rails
*   steps  52-56  window at +0.45 V  1100 1
*   steps  57-80  walk down 24
*   steps  81-85  window at +0.23 V  0011 1
*   steps  86-134 walk down 49
*   steps 135-139 window at -0.23 V  0011 1
*   steps 140-164 walk down 25
*   steps 165-168 window at -0.45 V  0011
.param tq={tint+tclk/4}
.param vhi={vdd/2+0.125}
.param vlo={vdd/2-0.125}

* STEP REFERENCE
VRP vrefp_src 0 pwl(0 0 {trise} {vhi}
+ {tq+5*tclk} {vhi} {tq+5*tclk+20n} {vdd} {tq+52*tclk} {vdd} {tq+52*tclk+20n} {vhi}
+ {tq+57*tclk} {vhi} {tq+57*tclk+20n} {vdd} {tq+81*tclk} {vdd} {tq+81*tclk+20n} {vhi}
+ {tq+86*tclk} {vhi} {tq+86*tclk+20n} {vdd} {tq+135*tclk} {vdd} {tq+135*tclk+20n} {vhi}
+ {tq+140*tclk} {vhi} {tq+140*tclk+20n} {vdd} {tq+165*tclk} {vdd} {tq+165*tclk+20n} {vhi})
RRP vrefp_src vrefp 20
CRP vrefp 0 10p
VRN vrefn_src 0 pwl(0 0 {trise} {vlo}
+ {tq+5*tclk} {vlo} {tq+5*tclk+20n} 0 {tq+52*tclk} 0 {tq+52*tclk+20n} {vlo}
+ {tq+57*tclk} {vlo} {tq+57*tclk+20n} 0 {tq+81*tclk} 0 {tq+81*tclk+20n} {vlo}
+ {tq+86*tclk} {vlo} {tq+86*tclk+20n} 0 {tq+135*tclk} 0 {tq+135*tclk+20n} {vlo}
+ {tq+140*tclk} {vlo} {tq+140*tclk+20n} 0 {tq+165*tclk} 0 {tq+165*tclk+20n} {vlo})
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
+ {tq+2*tclk} 0 {tq+2*tclk+2n} {vdd} {tq+4*tclk} {vdd} {tq+4*tclk+2n} 0
+ {tq+52*tclk} 0 {tq+52*tclk+2n} {vdd} {tq+54*tclk} {vdd} {tq+54*tclk+2n} 0
+ {tq+56*tclk} 0 {tq+56*tclk+2n} {vdd} {tq+81*tclk} {vdd} {tq+81*tclk+2n} 0
+ {tq+83*tclk} 0 {tq+83*tclk+2n} {vdd} {tq+135*tclk} {vdd} {tq+135*tclk+2n} 0
+ {tq+137*tclk} 0 {tq+137*tclk+2n} {vdd} {tq+165*tclk} {vdd} {tq+165*tclk+2n} 0
+ {tq+167*tclk} 0 {tq+167*tclk+2n} {vdd})
RTB test_bit_src test_bit 1k
VPD pd_src 0 0
RPD pd_src pd 1k

.save v(clk_src) v(xdut.outp) v(xdut.outn) v(xdut.sel_m2) v(xdut.int_rst) v(vrefp_src) v(vrefn_src)
* the five windows and the walks between them, and no clock more
.tran 10n {tint+169.75*tclk} 0 {tstep_max}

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
