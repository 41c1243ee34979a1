clockgen bench: non-overlap gap, early phases, power and power-down

.param period=976.5625n first=200n
.option method=gear reltol=1e-4

* SUPPLY AND CLOCK
* The supply ramps up from zero with CLK low, so the operating point is the unpowered circuit and
* the non-overlap loop settles into PH2 before the first edge. From a powered start the loop's
* operating point needed ngspice's transient fallback at ss_cold.
Vsup VDD 0 pwl(0 0 100n {vdd})
Vclk clk_src 0 PULSE(0 {vdd} {first} 2n 2n {period/2-2n} {period})
Rclk clk_src CLK 1k

XDUT VDD 0 CLK PD GCLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC clockgen

* POWER-DOWN
* Four intervals after the normal clocks 0 to 5. They enter in PH1, in the gap
* after the rising clock edge, in PH2 and in the gap after the falling edge, and
* leave in PH2, in PH1 and in the gaps after the falling and rising edges.
.param half={period/2}
.param pd1_on={first + 6*period + 250n} pd1_off={first + 10*period + half + 250n}
.param pd2_on={first + 12*period + 12n} pd2_off={first + 16*period + 250n}
.param pd3_on={first + 17*period + half + 250n} pd3_off={first + 21*period + half + 12n}
.param pd4_on={first + 22*period + half + 12n} pd4_off={first + 26*period + 12n}
Vpd pd_src 0 pwl(0 0 {pd1_on} 0 {pd1_on+2n} {vdd} {pd1_off} {vdd} {pd1_off+2n} 0
+ {pd2_on} 0 {pd2_on+2n} {vdd} {pd2_off} {vdd} {pd2_off+2n} 0
+ {pd3_on} 0 {pd3_on+2n} {vdd} {pd3_off} {vdd} {pd3_off+2n} 0
+ {pd4_on} 0 {pd4_on+2n} {vdd} {pd4_off} {vdd} {pd4_off+2n} 0)
Rpd pd_src PD 1k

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
XL10 GCLK 0 cap_cmim w=5.6u l=5.6u          $ 17 fF of flip-flop clock pins and 30 fF of wiring

* PIN WIRING
* As on the coder's top. Without it the clock gate's floating latch node, at
* mid-rail with CLK high, stopped ngspice with 'Timestep too small' on a PD edge.
XWCK CLK 0 cparasitic c=20f
XWPD PD 0 cparasitic c=20f

.control
save v(VDD) i(Vsup) v(PD) v(GCLK) v(PH1) v(PH1B) v(PH1E) v(PH1EB) v(PH2) v(PH2B) v(PH2E) v(PH2EB) v(PHC)
* largest step 50 ns as in the coder benches, so the power-down clocks cost little
tran 1n 27.65u 0 50n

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

* CLOCKS THAT RUN
* PD stops the clock after a whole clock, PH1 and then PH2, and the first clock
* after power-down starts with PH1. A rising-edge gap is timed only where the
* clock before it ran.
compose run_clocks values 2 3 4 5 6 11 12 17 22 27
compose gap1_clocks values 2 3 4 5 6 12

* GAPS AT THE RISING CLOCK EDGE
let n = 0
while n < length(gap1_clocks)
  let ws = first + gap1_clocks[n]*period - 100n
  meas tran ph2_fall when v(PH2)=$&vhalf fall=1 td=$&ws
  meas tran ph2e_fall when v(PH2E)=$&vhalf fall=1 td=$&ws
  meas tran ph1_rise when v(PH1)=$&vhalf rise=1 td=$&ws
  meas tran ph1e_rise when v(PH1E)=$&vhalf rise=1 td=$&ws
  let gaps = vector(4)
  let gaps[0] = ph1_rise - ph2_fall
  let gaps[1] = ph1e_rise - ph2_fall
  let gaps[2] = ph1_rise - ph2e_fall
  let gaps[3] = ph1e_rise - ph2e_fall
  let gap_min = min(gap_min, vecmin(gaps))
  let gap_max = max(gap_max, vecmax(gaps))
  let n = n + 1
end

* FALLING-EDGE GAPS, LEADS AND PULSES
* One PH1 and one PH2 pulse in each clock that runs, including those that
* enter and leave power-down
let phase_min = 1
let n = 0
while n < length(run_clocks)
  let ws = first + run_clocks[n]*period - 100n
  let wf = ws + period/2
  let wn = ws + period
  meas tran ph1_rise when v(PH1)=$&vhalf rise=1 td=$&ws
  meas tran ph1_fall when v(PH1)=$&vhalf fall=1 td=$&wf
  meas tran ph1e_fall when v(PH1E)=$&vhalf fall=1 td=$&wf
  meas tran ph2_rise when v(PH2)=$&vhalf rise=1 td=$&wf
  meas tran ph2e_rise when v(PH2E)=$&vhalf rise=1 td=$&wf
  meas tran ph2_fall when v(PH2)=$&vhalf fall=1 td=$&wn
  meas tran ph2e_fall when v(PH2E)=$&vhalf fall=1 td=$&wn
  let gaps = vector(4)
  let gaps[0] = ph2_rise - ph1_fall
  let gaps[1] = ph2e_rise - ph1_fall
  let gaps[2] = ph2_rise - ph1e_fall
  let gaps[3] = ph2e_rise - ph1e_fall
  let gap_min = min(gap_min, vecmin(gaps))
  let gap_max = max(gap_max, vecmax(gaps))
  let early = vector(2)
  let early[0] = ph1_fall - ph1e_fall
  let early[1] = ph2_fall - ph2e_fall
  let early_min = min(early_min, vecmin(early))
  let early_max = max(early_max, vecmax(early))
  let phase_min = min(phase_min, min(ph1_fall - ph1_rise, ph2_fall - ph2_rise))
  let n = n + 1
end

* RISE SKEW, CLOCKS 2 TO 5
let k = 2
while k < 6
  let ws = first + k*period - 100n
  let wf = ws + period/2
  meas tran ph1_rise when v(PH1)=$&vhalf rise=1 td=$&ws
  meas tran ph1e_rise when v(PH1E)=$&vhalf rise=1 td=$&ws
  meas tran phc_fall when v(PHC)=$&vhalf fall=1 td=$&ws
  meas tran ph1e_fall when v(PH1E)=$&vhalf fall=1 td=$&wf
  meas tran ph2_rise when v(PH2)=$&vhalf rise=1 td=$&wf
  meas tran ph2e_rise when v(PH2E)=$&vhalf rise=1 td=$&wf
  meas tran phc_rise when v(PHC)=$&vhalf rise=1 td=$&wf
  let skew = vector(4)
  let skew[0] = abs(ph1_rise - ph1e_rise)
  let skew[1] = abs(ph2_rise - ph2e_rise)
  let skew[2] = abs(phc_fall - ph1e_rise)
  let skew[3] = abs(phc_rise - ph1e_fall)
  let skew_max = max(skew_max, vecmax(skew))
  let k = k + 1
end

* EDGES, 10 TO 90 PERCENT
let ws = first + 3*period - 100n
foreach node PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC
  meas tran edge_rise trig v($node) val=$&vlow rise=1 td=$&ws targ v($node) val=$&vhigh rise=1 td=$&ws
  meas tran edge_fall trig v($node) val=$&vhigh fall=1 td=$&ws targ v($node) val=$&vlow fall=1 td=$&ws
  let edge_max = max(edge_max, max(edge_rise, edge_fall))
end

* POWER OVER FOUR CLOCKS
let from = first + 2*period
let to = first + 6*period
meas tran supply_current avg i(Vsup) from=$&from to=$&to

* PHASES IN POWER-DOWN
* From 50 ns after the clock edge that ends the last phase to 20 ns before the
* edge that starts the first one
compose pd_from values 7 13 18 23
compose pd_to values 11 17 22 27
let pd_phase_high = 0
foreach node PH1 PH1E PH2 PH2E PHC
  let high = 0
  let n = 0
  while n < length(pd_from)
    let from = first + pd_from[n]*period + 50n
    let to = first + pd_to[n]*period - 20n
    meas tran level max v($node) from=$&from to=$&to
    if level > vlow
      let high = 1
    end
    let n = n + 1
  end
  let pd_phase_high = pd_phase_high + high
end

* POWER-DOWN CURRENT
* Three whole clocks of the first interval, with CLK running at the pin
let from = first + 7*period + 100n
let to = from + 3*period
meas tran pd_supply_current avg i(Vsup) from=$&from to=$&to

let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let early_min_ns = early_min*1e9
let early_max_ns = early_max*1e9
let rise_skew_ns = skew_max*1e9
let edge_max_ns = edge_max*1e9
let power_uw = -supply_current*vsupply*1e6
let phase_min_ns = phase_min*1e9
let pd_current_na = -pd_supply_current*1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "rise_skew_ns = $&rise_skew_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "power_uw = $&power_uw"
echo "phase_min_ns = $&phase_min_ns"
echo "pd_phase_high = $&pd_phase_high"
echo "pd_current_na = $&pd_current_na"
.endc

.end
