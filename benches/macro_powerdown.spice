Macro power-down bench: supply current of the extracted macro with PD high from power-up and CLK running at the pin
.include $ROOT/benches/coder_rig.inc
.include $ROOT/benches/coder_refs.inc

* MACRO
* VIDD measures the macro's own supply current, apart from the bench's bias generator and output
* loads. No wire loads are added, because the extraction carries the macro's own.
VIDD vdd vdd_coder 0
XDUT vdd_coder vss clk rst_n pd inp inn vrefp vrefn vcm vcmi ibias_ota ibias_cmp test_en test_bit
+ bit ovl dm_coder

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

.save v(clk_src) i(vidd) i(vrp) i(vrn) i(vcm) i(vci) v(bit) v(ovl)
* The current is averaged over five clocks from the tenth rising CLK edge. The flat macro costs
* about 75 CPU-s a clock, and in the schematic-level power-down bench at tt these five clocks gave
* 38.47 nA from VDD against 38.38 nA over the twenty that it averages.
.tran 10n {tclk0+15*tclk} 0 {tstep_max}
.csparam from = {tclk0+9*tclk}
.csparam to = {tclk0+14*tclk}
.csparam half = {vdd/2}

.control
run
meas tran isup avg i(vidd) from=$&from to=$&to
meas tran irefp avg i(vrp) from=$&from to=$&to
meas tran irefn avg i(vrn) from=$&from to=$&to
meas tran icm avg i(vcm) from=$&from to=$&to
meas tran icmi avg i(vci) from=$&from to=$&to
meas tran bit_max max v(bit) from=$&from to=$&to
meas tran ovl_max max v(ovl) from=$&from to=$&to
let supply_na = abs(isup) * 1e9
let pins_na = (abs(irefp) + abs(irefn) + abs(icm) + abs(icmi)) * 1e9
let current_na = supply_na + pins_na
let held_high = (bit_max gt half) + (ovl_max gt half)
echo "current_na = $&current_na"
echo "supply_na = $&supply_na"
echo "pins_na = $&pins_na"
echo "held_high = $&held_high"
.endc
.end
