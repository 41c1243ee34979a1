Power-down bench: supply current with PD high from power-up and CLK running at the pin
.include $ROOT/spice/dm_coder.spice
.include $ROOT/benches/coder_wiring.inc
.include $ROOT/build/gates/dm_logic_gates.spice
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* CODER
* The logic is the flow's routed gate netlist at transistor level, because the co-simulated RTL
* draws nothing from VDD. VIDD measures the coder's own supply current, apart from the bench's
* bias generator and output loads.
VIDD vdd vdd_coder 0
XANA vdd_coder vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit
+ bit ovl gclk cmp ph2 sel_m2 int_rst ph1 ph1b ph1e ph2b ph2e phc pdb dm_analog
XLOG vdd_coder vss gclk rst_n pd cmp ph2 test_en test_bit bit sel_m2 int_rst ovl dm_logic_gates
XWIRE vss ph1 ph1b ph2 ph2b ph1e ph2e phc cmp sel_m2 int_rst clk rst_n test_en test_bit inp inn bit
+ vrefp vrefn vcm vcmi ibias_ota ibias_cmp pd ovl gclk pdb dm_coder_wiring

* STIMULUS
VPD pd_src 0 pwl(0 0 {trise} {vdd})
RPD pd_src pd 1k
VIP inp_src 0 pwl(0 0 {trise} {vdd/2})
RIP inp_src inp 1k
VIN inn_src 0 pwl(0 0 {trise} {vdd/2})
RIN inn_src inn 1k
VTE test_en_src 0 0
RTE test_en_src test_en 1k
VTB test_bit_src 0 0
RTB test_bit_src test_bit 1k

.save v(clk_src) v(vdd) i(vidd) i(vrp) i(vrn) i(vcm) i(vci) v(int_rst) v(bit) v(ovl) v(gclk)
+ v(ph1) v(ph2) v(ph1e) v(ph2e) v(phc)
* the current is averaged over the last 20 of 30 clocks
.tran 10n {tclk0+30*tclk} 0 {tstep_max}

.control
run
let clk = v(clk_src)
let vsup = v(vdd)
let isup = i(vidd)
let irefp = i(vrp)
let irefn = i(vrn)
let icm = i(vcm)
let icmi = i(vci)
let int_rst = v(int_rst)
let bit = v(bit)
let ovl = v(ovl)
let gclk = v(gclk)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph1e = v(ph1e)
let ph2e = v(ph2e)
let phc = v(phc)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerdown.dat clk vsup isup irefp irefn icm icmi int_rst bit ovl gclk ph1 ph2 ph1e ph2e phc
.endc
.end
