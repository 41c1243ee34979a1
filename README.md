# ottslope delta-modulation coder

A voiceband delta-modulation coder IP for a wearable health patch that records heart, lung and
speech sounds. It turns the differential input into a one-bit stream at 1.024 MHz for the
patch's digital core to filter. It is built on the IHP SG13G2 kit's sg13_lv devices and runs from
1.14 to 1.26 V over -20 to 85 C.

The coder is a single-integration delta modulator around a charge-parceling switched-capacitor
integrator. Every clock a +1 parcel of 25 MIM units is added, and every one bit a -2 parcel of 49
units is removed. The mean step is 2.0 mV differential and the up and down steps differ by a
planned asymmetry θ = 1/49 = 2.04%, set by the unit count alone. That puts every idle tone at a
multiple of fs/49 = 20.9 kHz, far above the 300 to 3400 Hz band. The method is the planned step
asymmetry and charge parceling of Laane and Murphy, "Delta Modulation Codec for Telephone
Transmission and Switching Applications", Bell System Technical Journal, 1970, Sections II and
III.

```
 INP/INN ──►┌────────────┐ CMP  ┌──────────┐ BIT (out)
            │ comparator │─────►│ dm_logic │────────►
  y ───────►│ SC front,  │      │ kit cells│ SEL_M2, INT_RST
            │ preamp,    │      └────┬─────┘───────┐
            │ StrongARM  │◄── PHC    │ TEST_EN/BIT │
            └────────────┘           │             ▼
 CLK ─►┌──────────┐ PH1 PH1E PH2 PH2E PHC  ┌──────────────────────────┐
       │ clockgen │───────────────────────►│ integrator               │
       └──────────┘                        │ parcel_array 2x(25+49)Cu │
 VREFP VREFN VCM VCMI IBIAS_OTA ──────────►│ ota + SC CMFB, C_I 2x60pF│── y = OUTP-OUTN
                                           └──────────────────────────┘
```

## Results

Figures from the run logs of `signoff run signoff/coder.toml` in CI on commits 2df8d4c (block
benches) and 5c62333 (step bench, and the run that took 23 minutes), on schematics with estimated wire loads and no layout yet,
except where a row names another run. Every figure is
from transistor-level simulation. Rows that ngspice could not finish have no figure and stand in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| step (mV) | 1.9 to 2.1 | 1.999 | no value | no value | open: ngspice stall at ss_cold and ff_hot |
| theta (%) | 1.0 to 3.0 | 2.04 | no value | no value | open: ngspice stall at ss_cold and ff_hot |
| theta_mismatch (%) | 1.0 to 3.0, 30 samples | 17 of 30 samples only | | | open: ngspice stall in 13 samples |
| step_linearity (%) | at most 2.0 | no value | no value | no value | open: ngspice stall |
| ramp_track (σ) | at most 2.5 | no value | no value | no value | open: ngspice stall |
| sine_track (σ) | at most 2.5 | no value | | | open: ngspice stall at 2.57 us |
| idle_theta (%) | 1.0 to 3.0 | no value | no value | no value | open: ngspice stall |
| startup (clocks) | at most 20 | no value | no value | no value | open: ngspice stall |
| power (uW) | at most 200 | no value | | | open: ngspice stall |
| ota_pm (deg) | at least 60 | 79.9 | 81.4 | 77.3 | met |
| ota_cm_pm (deg) | at least 60 | 91.3 | 93.7 | 92.5 | met |
| ota_dc_gain (dB) | at least 66 | 87.7 | 88.2 | 86.1 | met |
| comparator_decision (ns) | at most 8 | 2.07 | 4.62 | 1.30 | met |
| comparator_errors | 0 | 0 | 0 | 0 | met |
| clock_gap_min, clock_gap_max (ns) | 15 to 25 | 17.98 to 22.03 | 18.33 to 22.71 | 18.16 to 22.24 | met |
| clock_early_min, clock_early_max (ns) | 3 to 5 | 4.00 to 4.02 | 4.29 to 4.34 | 4.05 to 4.06 | met |
| reset_clocks | 12 | 12 on the dm_logic bench (outside CI, `signoff sim`), 8 in the whole coder | no value | | open: stall at ss_cold, and the ripple counter counts 8 in the coder |
| idle_noise, model_step, logic and flow rows | | | | | open: not built yet |

The step and θ at tt come from the step bench (steps forced by TEST_BIT through the real logic
and switches, with the comparator loading the integrator): 1.9989 mV and 2.045% over 20 steps.
The up step is 2.040 mV and the down step 1.958 mV, so θ sits at the planned 1/49 = 2.04%.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| CLK | in | 1.024 MHz; PH1 while high, PH2 while low |
| RST_N | in | low resets; INT_RST holds the integrator for 12 clocks after it rises |
| INP, INN | in | differential input, common mode VDD/2, ±0.45 V differential at most |
| VREFP, VREFN | in | step reference, VDD/2 ± 0.125 V |
| VCM | in | output common mode, VDD/2 |
| VCMI | in | OTA and comparator input common mode, 0.30 V |
| IBIAS_OTA, IBIAS_CMP | in | 5 uA each, flowing into the pin from a source at VDD |
| TEST_EN, TEST_BIT | in | with TEST_EN high, TEST_BIT replaces the comparator's decision |
| BIT | out | the coded bit, registered on the rising edge of CLK |

## Blocks

| Block | File | Contents |
|---|---|---|
| dm_coder | spice/dm_coder.spice | top level, wiring only |
| integrator | spice/integrator.spice | switches, C_I, reset ties to VCMI and VCM, ota and parcel_array |
| ota | spice/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes, SC CMFB and its reset preset (port RST) |
| parcel_array | spice/parcel_array.spice | 2 x (25 + 49) cap_cmim units of 2.5 x 2.5 um, one instance each |
| comparator | spice/comparator.spice | SC subtractor, PMOS preamp, StrongARM and SR latch |
| clockgen | spice/clockgen.spice | non-overlapping phases, early phases, strobe, drivers |
| dm_logic | spice/dm_logic.spice, spice/dm_ctrl_cosim.inc | simulation view of rtl/dm_ctrl.sv: bridges, d_cosim with Icarus, kit buffers on every output |

The logic is written once, as rtl/dm_ctrl.sv (bit select, SEL_M2 latch, BIT register and the
synchronous count of 12 reset clocks). Every whole-coder deck runs it through ngspice's d_cosim,
and each output reaches the analog blocks through a kit buffer at transistor level. tb/ holds its
self-checking testbench and the Icarus reset test.

## Use

The sign-off tool `signoff` must be on the PATH, with ngspice, Icarus Verilog and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which CI prints.

```
make coder                  # the whole coder at typical (sine and idle), printing its figures
make test                   # pytest, the pending list, then signoff run on every configuration
make step CORNER=ss_cold    # one bench at one corner (step linearity ota idle ramp sine comparator clockgen logic)
make crossings              # outside CI: the blocks' shortest benches at the crossings
make overload CORNER=tt     # outside CI: 400 Hz at 0.6 V differential, then idle
```

CI runs `.ci/run`, which installs make and the Python packages in requirements.txt and then
runs `make test`.

SIMULATION_COST

## Open items

signoff/pending lists every row that is not met yet, with its reason, and every part of the
specification that is not built yet: the Python model, the logic's OpenROAD flow, the drawn
integrator core and its configuration of kind analog, the planted faults in the layout and in a
model figure, the crossings and overload runs, and the datasheet. CI prints the list before it
runs signoff.
