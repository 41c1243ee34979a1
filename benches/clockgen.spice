clockgen bench: non-overlap gap, early phases and power

.param period=976.5625n
.option method=gear reltol=1e-4

* SUPPLY AND CLOCK
* The supply ramps up from zero with CLK low, so the operating point is the unpowered circuit and
* the non-overlap loop settles into PH2 before the first edge. From a powered start the loop's
* operating point needed ngspice's transient fallback at ss_cold.
Vsup VDD 0 pwl(0 0 100n {vdd})
Vclk clk_src 0 PULSE(0 {vdd} 200n 2n 2n {period/2-2n} {period})
Rclk clk_src CLK 1k

XDUT VDD 0 CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC clockgen

* LOADS
* 150 fF of switch gates and 50 fF of wiring on each phase, 100 fF on PHC
XL1 PH1 0 cap_cmim w=11.5u l=11.5u
XL2 PH1B 0 cap_cmim w=11.5u l=11.5u
XL3 PH1E 0 cap_cmim w=11.5u l=11.5u
XL4 PH1EB 0 cap_cmim w=11.5u l=11.5u
XL5 PH2 0 cap_cmim w=11.5u l=11.5u
XL6 PH2B 0 cap_cmim w=11.5u l=11.5u
XL7 PH2E 0 cap_cmim w=11.5u l=11.5u
XL8 PH2EB 0 cap_cmim w=11.5u l=11.5u
XL9 PHC 0 cap_cmim w=8.1u l=8.1u

.control
save v(VDD) i(Vsup) v(PH1) v(PH1B) v(PH1E) v(PH1EB) v(PH2) v(PH2B) v(PH2E) v(PH2EB) v(PHC)
tran 1n 6.1u

let period = 976.5625n
let first = 200n
meas tran vsupply avg v(VDD) from=1u to=2u
let vhalf = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply

let gap_min = 1
let gap_max = 0
let early_min = 1
let early_max = 0
let skew_max = 0
let edge_max = 0

* PHASES ROUND EACH CLOCK EDGE, CLOCKS 2 TO 5
let k = 2
while k < 6
  let ws = first + k*period - 100n
  meas tran ph2_fall when v(PH2)=$&vhalf fall=1 td=$&ws
  meas tran ph2e_fall when v(PH2E)=$&vhalf fall=1 td=$&ws
  meas tran ph1_rise when v(PH1)=$&vhalf rise=1 td=$&ws
  meas tran ph1e_rise when v(PH1E)=$&vhalf rise=1 td=$&ws
  meas tran phc_fall when v(PHC)=$&vhalf fall=1 td=$&ws
  let wf = ws + period/2
  meas tran ph1_fall when v(PH1)=$&vhalf fall=1 td=$&wf
  meas tran ph1e_fall when v(PH1E)=$&vhalf fall=1 td=$&wf
  meas tran ph2_rise when v(PH2)=$&vhalf rise=1 td=$&wf
  meas tran ph2e_rise when v(PH2E)=$&vhalf rise=1 td=$&wf
  meas tran phc_rise when v(PHC)=$&vhalf rise=1 td=$&wf

  let gaps = vector(8)
  let gaps[0] = ph1_rise - ph2_fall
  let gaps[1] = ph1e_rise - ph2_fall
  let gaps[2] = ph1_rise - ph2e_fall
  let gaps[3] = ph1e_rise - ph2e_fall
  let gaps[4] = ph2_rise - ph1_fall
  let gaps[5] = ph2e_rise - ph1_fall
  let gaps[6] = ph2_rise - ph1e_fall
  let gaps[7] = ph2e_rise - ph1e_fall
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if vecmax(gaps) > gap_max
    let gap_max = vecmax(gaps)
  end

  let early = vector(2)
  let early[0] = ph1_fall - ph1e_fall
  let early[1] = ph2_fall - ph2e_fall
  if vecmin(early) < early_min
    let early_min = vecmin(early)
  end
  if vecmax(early) > early_max
    let early_max = vecmax(early)
  end

  let skew = vector(4)
  let skew[0] = abs(ph1_rise - ph1e_rise)
  let skew[1] = abs(ph2_rise - ph2e_rise)
  let skew[2] = abs(phc_fall - ph1e_rise)
  let skew[3] = abs(phc_rise - ph1e_fall)
  if vecmax(skew) > skew_max
    let skew_max = vecmax(skew)
  end
  let k = k + 1
end

* EDGES, 10 TO 90 PERCENT
let ws = first + 3*period - 100n
foreach node PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC
  meas tran edge_rise trig v($node) val=$&vlow rise=1 td=$&ws targ v($node) val=$&vhigh rise=1 td=$&ws
  meas tran edge_fall trig v($node) val=$&vhigh fall=1 td=$&ws targ v($node) val=$&vlow fall=1 td=$&ws
  if edge_rise > edge_max
    let edge_max = edge_rise
  end
  if edge_fall > edge_max
    let edge_max = edge_fall
  end
end

* POWER OVER FOUR CLOCKS
let from = first + 2*period
let to = first + 6*period
meas tran supply_current avg i(Vsup) from=$&from to=$&to

let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let early_min_ns = early_min*1e9
let early_max_ns = early_max*1e9
let rise_skew_ns = skew_max*1e9
let edge_max_ns = edge_max*1e9
let power_uw = -supply_current*vsupply*1e6
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "rise_skew_ns = $&rise_skew_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "power_uw = $&power_uw"
.endc

.end
