dm_logic bench: reset count, CMP to SEL_M2 delay, BIT sequence, reset levels
* Written by benches/make_dm_logic_bench.py; edit that script, not this deck.

.param period=976.5625n
.option method=gear reltol=1e-4

* SUPPLY
Vsup VDD 0 {vdd}

* STIMULUS
* The clock is stopped low during reset and starts as RST_N rises. PH2 is
* high while CLK is low, from 20 ns after the fall to 4.5 ns after the rise.
Vclk clk_src 0 PULSE(0 {vdd} 1488.28n 2n 2n {period/2-2n} {period})
Rclk clk_src CLK 1k
Vph2 ph2_src 0 PULSE({vdd} 0 1492.78n 2n 2n {period/2+15.5n-2n} {period})
Rph2 ph2_src PH2 1k
Vrst rst_src 0 PWL(0 0 1000n 0 1002n {vdd} 25425.8n {vdd} 25427.8n 0 27671.9n 0 27673.9n {vdd})
Rrst rst_src RST_N 1k
Vten ten_src 0 PWL(0 0 13307n 0 13309n {vdd})
Rten ten_src TEST_EN 1k
* CMP moves 3 ns after the strobe. TEST_BIT moves in the middle of PH2 to
* show that SEL_M2 holds while PH2 is high.
Vcmp cmp_src 0 PWL(0n {0} 1979.56n {0} 1981.56n {vdd} 2956.12n {vdd} 2958.12n {0} 3932.69n {0} 3934.69n {0} 4909.25n {0} 4911.25n {vdd} 5885.81n {vdd} 5887.81n {vdd} 6862.38n {vdd} 6864.38n {vdd} 7838.94n {vdd} 7840.94n {0} 8815.5n {0} 8817.5n {vdd} 9792.06n {vdd} 9794.06n {0} 10768.6n {0} 10770.6n {0} 11745.2n {0} 11747.2n {0} 12721.7n {0} 12723.7n {vdd} 13698.3n {vdd} 13700.3n {vdd} 14674.9n {vdd} 14676.9n {0} 15651.4n {0} 15653.4n {vdd} 16628n {vdd} 16630n {vdd} 17604.6n {vdd} 17606.6n {0} 18581.1n {0} 18583.1n {0} 19557.7n {0} 19559.7n {vdd} 20534.2n {vdd} 20536.2n {0} 21510.8n {0} 21512.8n {vdd} 22487.4n {vdd} 22489.4n {vdd} 23463.9n {vdd} 23465.9n {vdd} 24440.5n {vdd} 24442.5n {0})
Rcmp cmp_src CMP 1k
Vtb tb_src 0 PWL(0n {0} 2226.56n {0} 2228.56n {0} 3203.13n {0} 3205.13n {vdd} 4179.69n {vdd} 4181.69n {vdd} 5156.25n {vdd} 5158.25n {0} 6132.81n {0} 6134.81n {vdd} 7109.38n {vdd} 7111.38n {0} 8085.94n {0} 8087.94n {0} 9062.5n {0} 9064.5n {0} 10039.1n {0} 10041.1n {vdd} 11015.6n {vdd} 11017.6n {vdd} 11992.2n {vdd} 11994.2n {0} 12968.7n {0} 12970.7n {vdd} 13945.3n {vdd} 13947.3n {0} 14921.9n {0} 14923.9n {0} 15898.4n {0} 15900.4n {vdd} 16875n {vdd} 16877n {0} 17851.6n {0} 17853.6n {vdd} 18828.1n {vdd} 18830.1n {vdd} 19804.7n {vdd} 19806.7n {0} 20781.2n {0} 20783.2n {vdd} 21757.8n {vdd} 21759.8n {0} 22734.4n {0} 22736.4n {0} 23710.9n {0} 23712.9n {vdd} 24687.5n {vdd} 24689.5n {vdd})
Rtb tb_src TEST_BIT 1k

XDUT VDD 0 CLK RST_N CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST dm_logic

* LOADS
XNL1 nl1 SEL_M2 VDD VDD 0 sg13g2_nand2_1
XNL2 nl2 SEL_M2 VDD VDD 0 sg13g2_nand2_1
XLSEL SEL_M2 0 cap_cmim w=4.4u l=4.4u
XLRST INT_RST 0 cap_cmim w=8.1u l=8.1u
XLBIT BIT 0 cap_cmim w=5.7u l=5.7u

.control
save v(VDD) i(Vsup) v(CLK) v(RST_N) v(CMP) v(BIT) v(SEL_M2) v(INT_RST)
tran 0.2n 41.3438u

let period = 976.5625n
let first = 1488.28n
let release = 1000n
meas tran vsupply avg v(VDD) from=10n to=500n
let vhalf = vsupply/2

* RESET LENGTH IN CLOCK EDGES
meas tran released when v(RST_N)=$&vhalf rise=1
meas tran int_rst_end when v(INT_RST)=$&vhalf fall=1
let edges = 0
let k = 1
while k < 20
  let clk_rise = 0
  meas tran clk_rise when v(CLK)=$&vhalf rise=$&k
  if clk_rise > released
    if clk_rise < int_rst_end
      let edges = edges + 1
    end
  end
  let k = k + 1
end

* SAME WITH THE CLOCK RUNNING
meas tran released_again when v(RST_N)=$&vhalf rise=2
meas tran int_rst_end_again when v(INT_RST)=$&vhalf fall=2
let edges_again = 0
let k = 22
while k <= 40
  let clk_rise = 0
  meas tran clk_rise when v(CLK)=$&vhalf rise=$&k
  if clk_rise > released_again
    if clk_rise < int_rst_end_again
      let edges_again = edges_again + 1
    end
  end
  let k = k + 1
end

* CMP TO SEL_M2
let sel_delay = 0
foreach k 1 3 6 7 8 11
  let ws = first + $k*period + period/2 - 5n
  let delay = 1
  meas tran delay trig v(CMP) val=$&vhalf cross=1 td=$&ws targ v(SEL_M2) val=$&vhalf cross=1 td=$&ws
  if delay > sel_delay
    let sel_delay = delay
  end
end

* BIT AGAINST THE SELECTED INPUT ONE CLOCK EARLIER
compose expected values 0 1 0 0 1 1 1 0 1 0 0 0 1 1 0 0 1 0 1 1 0 1 0 0 1
let errors = 0
let j = 0
while j < 25
  let ts = first + j*period + 300n
  let level = -1
  meas tran level find v(BIT) at=$&ts
  if abs(level - expected[j]*vsupply) > 0.1*vsupply
    let errors = errors + 1
  end
  let j = j + 1
end

* OUTPUT LEVELS AT THE END OF RESET AND ONE CLOCK LATER
let unknown = 0
foreach when 999n 1976.56n
  foreach node BIT SEL_M2 INT_RST
    let level = vhalf
    meas tran level find v($node) at=$when
    if level > 0.1*vsupply
      if level < 0.9*vsupply
        let unknown = unknown + 1
      end
    end
  end
end

* POWER OVER TEN CLOCKS OF CODING
meas tran supply_current avg i(Vsup) from=3441.41n to=13207n

let sel_delay_ns = sel_delay*1e9
let power_uw = -supply_current*vsupply*1e6
echo "int_rst_clocks = $&edges"
echo "int_rst_clocks_running = $&edges_again"
echo "sel_delay_ns = $&sel_delay_ns"
echo "bit_errors = $&errors"
echo "unknown_outputs = $&unknown"
echo "power_uw = $&power_uw"
.endc

.end
