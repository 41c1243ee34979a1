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
  y ───────►│ SC front,  │      │ dm_ctrl  │ SEL_M2, INT_RST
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

`.ci/run` on a clean clone of commit bfd74a9 passed (exit 0) after 89 minutes on 8 cores:
SIGNOFF PASS on signoff/clockgen.toml, signoff/comparator.toml and signoff/integrator.toml, and
SIGNOFF OPEN on signoff/coder.toml and signoff/macro.toml, whose only misses are rows open in
signoff/pending. Every whole-coder transient of that run reached its end, and no closed-loop
decision went against the preamplifier's sign. All 9 planted faults were caught. The CI run of
commit 3fd60d0, with the drawn comparator extracted into the whole coder, was stopped once its
idle, sine and ramp runs had made 4 decisions against the preamplifier's sign (signoff/pending,
comparator_extracted).

The figures below are from that run (`signoff run` on each configuration), from
transistor-level simulation and, for the model rows, from the model bench of the same run.
doc/datasheet.rst has the same table with the source of every figure, the noise budget and the
plots. The integrator and the clock generator are their extracted netlists in every whole-coder
bench, and the OTA, comparator and logic buffers are schematics (the comparator's open row
comparator_extracted says why), with the top's estimated wire loads. The rows marked open stand in
signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| step (mV), whole coder | 1.9 to 2.1 | 1.999 | 1.987 | 2.013 | met |
| step (mV), extracted core alone | 1.9 to 2.1 | 1.999 | 1.987 | 2.014 | met |
| theta (%) | 1.0 to 3.0 | 2.118 | 2.127 | 2.097 | met |
| theta_mismatch (%) | 1.0 to 3.0, 30 samples at tt | 1.53 to 2.37 |  |  | met |
| step_linearity (%) | at most 2.0 | 0.060 | 0.056 | 0.084 | met |
| ramp_track (σ) | at most 2.5 | 1.70 | 1.69 | 1.72 | met |
| sine_track (σ) | at most 2.5 | 1.76 |  |  | met |
| idle_theta (%) | 1.0 to 3.0 | 2.098 | 2.105 | 2.105 | met |
| startup (clocks) | at most 20 | 12 | 13 | 0 | met |
| power (uW) | at most 200 | 102.6 |  |  | met |
| power_margin (uW), project row | at most 120 | 102.6 |  |  | met |
| ota_pm (deg) | at least 60 | 80.0 | 81.5 | 78.0 | met |
| ota_cm_pm (deg) | at least 60 | 91.4 | 87.0 | 92.1 | met |
| ota_dc_gain (dB) | at least 66 | 87.7 | 88.3 | 85.6 | met |
| comparator_decision (ns) | at most 8 | 1.47 | 2.59 | 0.94 | met |
| comparator_errors | 0 | 0 | 0 | 0 | met |
| clock_gap_min, clock_gap_max (ns) | 15 to 25 | 17.10 to 21.00 | 17.93 to 22.54 | 17.03 to 20.67 | met |
| clock_early_min, clock_early_max (ns) | 3 to 5 | 3.71 to 3.73 | 4.33 to 4.37 | 3.51 to 3.53 | met |
| reset_clocks (whole coder, idle bench) | 12 | 12 | 12 | 12 | met |
| idle, ramp and sine wrong decisions | 0 | 0 of 238, 0 of 200, 0 of 320 | 0 of 238, 0 of 200 | 0 of 238, 0 of 200 | met |
| logic_failures, logic_reset_unknowns | 0 | 0, 0 | | | met |
| DRC errors, LVS (integrator) | 0, match | 0, 356 devices and 19 ports | | | met |
| idle_noise (dB below full scale), model | at least 70 | 79.4 | 80.2 | 78.5 | met |
| idle_noise_stretch (dB), model, stretch | at least 76 | 79.4 | 80.2 | 78.5 | met |
| idle_noise_margin (dB), model, project row | at least 78 | 79.4 | 80.2 | 78.5 | met |
| idle_noise_draws (dB), worst of 30 draws, project row | at least 78 | 79.2 | 79.9 | 78.4 | met |
| snr_800 (dB), model, stretch | at least 62 | 67.7 | 67.9 | 67.5 | met |
| model_step (%), model against the extracted core | at most 3 | 0.44 | 0.38 | 0.53 | met |
| model_theta (%), model against the extracted core, project row | at most 5 | 0.44 | 0.38 | 0.53 | met |
| flow_slack_slow, flow_slack_fast (ns) | at least 0 | 0.384, 0.166 | | | met |
| flow_violations | 0 | 0 | | | met |
| powerdown_current (nA), CLK running | at most 100 at tt | 43.3 | 15.4 |  | met |
| powerdown_current_hot (nA) | at most 1,000 at ff_hot |  |  | 1,086 | open |
| powerdown_held, clock_powerdown_phases | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| clock_phase_min (ns), entry and exit included | at least 450 | 471.05 | 470.25 | 471.16 | met |
| wake_clocks | at most 20 | 12 | 13 | 6 | met |
| wake_reset_clocks | 12 | 12 | 12 | 12 | met |
| wake_outputs, wake_decisions | 0 | 0, 0 of 40 | 0, 0 of 40 | 0, 0 of 40 | met |
| sine_ovl (clocks) | 0 | 1 |  |  | open |

The startup count runs from RST_N's release, and INT_RST holds the integrator for the first 12
of those clocks. At ff_hot the loop and both common modes are within their bands from release
on. C_I's trim squares are sized for the capacitance that the extraction adds to each parcel
unit, so the extracted step lies within 2.0 mV ±0.7% at every corner. The six planted faults
of that run are caught: a reset count of 13 in the RTL and an OVL history that survives reset by
logic_failures, the comparator's power-down switch wired to VSS by powerdown_current (77,132 nA
at tt), the comparator's sampling capacitors with a zero dropped by idle_noise (68.2 dB at ff_hot
and 70.2 at most),
one C_I square left out of the core by its step row (2.15 to 2.17 mV), and four parcel columns
whose straps stop one unit short by LVS.

The comparator's sampling capacitors are two 70 um squares a side (14.7 pF) and its
preamplifier runs at 18 uA with a 96 um2 pair, so its input-referred noise estimate is 32, 29 and
37 uV at tt, ss_cold and ff_hot, against 63 to 84 uV before, and it is level with the parcels'
kT/C in the noise budget. That raised the supply power from 90.7 to 102.2 uW at tt.

Outside CI, `make crossings` (doc/crossings.txt) ran the blocks' shortest benches at five
crossings. The step, OTA and comparator rows hold there, but the clock generator misses its gap
and lead rows at four of them, which stays open in signoff/pending. `make crossings-linearity`
(doc/crossings_linearity.txt) gave step_linearity 0.058% and 0.055% at ss and ff with 85 C and
1.14 V. `make overload CORNER=tt` (doc/overload_tt.txt) drove 400 Hz at 0.6 V differential for
half a period: y followed to 0.602 V, the loop tracked again from the first clock back within the
swing, and none of its 1,379 decisions went wrong. The crossings ran on the schematics of commit
bf5ba09 and the other two on those of commit adec5a6, before the core was drawn and before the
comparator and clock generator changed. They have not been run on the present circuits.
`make overload` now also prints where OVL first rises, as the input's slope in units of σfs, but
it has not been run since OVL was added, because its 1,380 clocks take hours of CPU. `make onset
CORNER=tt` (doc/onset_tt.txt, commit d59e41d) drives an input whose slope grows from zero to σfs
in 100 clocks: OVL first rises at 0.585 σfs, 58 clocks in, and none of the 100 decisions is
wrong. `make crossings-coder` (doc/crossings_coder.txt, commit
efecac7) ran the whole coder at ss_cold_rcfast, the worst crossing for the clock generator's gap:
the step is 2.015 mV with θ 2.154%, and the idle run tracks in 13 clocks with θ 2.105% and none
of its 238 decisions wrong.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| CLK | in | 1.024 MHz; PH1 while high, PH2 while low |
| RST_N | in | low resets; INT_RST holds the integrator for 12 clocks after it rises |
| PD | in | high for power-down, in which the kit clock gate stops the clock and the bias pins are held at VSS; leaving it is a reset of 12 clocks. Its release is timed against CLK like RST_N's |
| INP, INN | in | differential input, common mode VDD/2, ±0.45 V differential up to 725 Hz and σfs/(2πf) above (0.096 V at 3.4 kHz), sampled onto 14.7 pF a pin in PH2 |
| VREFP, VREFN | in | step reference, VDD/2 ± 0.125 V |
| VCM | in | output common mode, VDD/2 |
| VCMI | in | OTA and comparator input common mode, 0.30 V |
| IBIAS_OTA, IBIAS_CMP | in | 5 uA each, flowing into the pin from a source at VDD |
| TEST_EN, TEST_BIT | in | with TEST_EN high, TEST_BIT replaces the comparator's decision |
| BIT | out | the coded bit, registered on the rising edge of CLK |
| OVL | out | high in each clock whose last four bits are equal, registered with BIT, which happens from about half the slope limit; low through reset and power-down and for four clocks after them |

## Blocks

| Block | File | Contents |
|---|---|---|
| dm_coder | spice/dm_coder.spice | bare top level: dm_analog and dm_logic, with no wire loads, as the macro's LVS compares it |
| dm_analog | spice/dm_coder.spice | every block but the logic, and the power-down switches on the bias pins; the lines between blocks are ports |
| dm_coder_wired | benches/coder_wiring.inc | what the benches place: dm_coder with the co-simulation model and the top's estimated wire loads (dm_coder_wiring) |
| integrator | spice/integrator.spice | switches, C_I, reset ties to VCMI and VCM (outputs to VSS in power-down), ota and parcel_array |
| ota | spice/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes, SC CMFB and its reset preset (port RST); bare, with its loaded inner nodes as ports |
| ota_wiring | spice/ota_wiring.spice | the OTA's estimated wire loads, for the ota bench only |
| parcel_array | spice/parcel_array.spice | 2 x (25 + 49) cap_cmim units of 2.5 x 2.5 um, one instance each |
| comparator | spice/comparator.spice | SC subtractor, PMOS preamp, StrongARM and SR latch, mirror held off by PDB; drawn |
| clockgen | spice/clockgen.spice | kit clock gate (GCLK for the logic), non-overlapping phases, early phases, strobe, drivers; drawn |
| dm_logic | spice/dm_logic.spice, spice/dm_ctrl_cosim.inc | simulation view of rtl/dm_ctrl.sv: bridges, d_cosim with Icarus, kit buffers on every output |

The integrator, the comparator and the clock generator are drawn (see Layout below). Every
whole-coder bench simulates the integrator and the clock generator extracted, but the comparator
from its schematic, because the drawn comparator's residual latch offset still decides a few
near-zero closed-loop decisions against the preamplifier's sign (signoff/pending,
comparator_extracted). The lines between the blocks and to the pins carry the estimated loads of
dm_coder_wiring, and the logic is its RTL in d_cosim with kit buffers on its outputs.

The logic is written once, as rtl/dm_ctrl.sv (bit select, SEL_M2 latch, BIT register, the
synchronous count of 12 reset clocks after RST_N or PD, and the OVL run counter). Every
whole-coder deck runs it through ngspice's d_cosim, and each output reaches the analog blocks
through a kit buffer at transistor level. tb/ holds its self-checking random testbench (with the
clock gate modelled), the Icarus reset test and the modes testbench (OVL runs, the idle pattern,
power-down entered in PH1, in the gaps and in PH2, and releases).

## Modes

In power-down (PD high) the kit clock gate in the clock generator stops GCLK, which clocks the
logic, after a whole pulse, and every phase is held off. PD resets the logic asynchronously, so
INT_RST is high, BIT, SEL_M2 and OVL are low, and leaving power-down gives 12 clocks of INT_RST as
RST_N does. The bias pins are held at VSS, the OTA's and the comparator's mirror lines are
switched off, and the integrator's outputs are held at VSS with their ties to VCM open. The
bench's bias generator is off in power-down, as an SoC's would be.

OVL is high in each clock whose last four bits are equal. Its history is cleared by either reset
and held clear while INT_RST is high, so it can first rise on the fourth bit after a release. On
the sine bench, at half the slope limit, it is high for one clock of 300 (`signoff sim
signoff/coder.toml sine --corner tt` on commit 21971c0), where the sine_ovl row expects none. The
row stays listed as a miss in signoff/pending with its cause.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| current in power-down, CLK running (nA) | 41.1 | 12.8 | 1,088 | 100 at tt, 1,000 at ff_hot |
| clocks from PD falling to tracking | 12 | 13 | 6 | at most 20 |
| INT_RST clocks after PD falls | 12 | 12 | 12 | 12 |
| wrong decisions before and after power-down | 0 of 40 | 0 of 40 | 0 of 40 | 0 |
| clock generator in power-down (nA) | 25.3 | 11.7 | 383.9 | |
| shortest phase pulse with entry and exit (ns) | 470.22 | 469.75 | 470.06 | at least 450 |

Every figure of this table, and the OVL count on the sine bench, is from the CI run of commit
976ad65 (the powerdown, wake, clockgen and sine benches of signoff/coder.toml). The current at
ff_hot misses the project's 1 uA and stays open in signoff/pending (powerdown_current_hot), with
three recorded attempts in doc/failures.rst. The wake-up count follows the start-up row's rule:
it ends at the first clock after which the loop stays within 2.5σ with both common modes within
10 mV, and at ff_hot the held output is already within the band for the last clocks of the reset,
because the bench times the sine's zero crossing to the release.

## Use

The sign-off tool `signoff` must be on the PATH, with ngspice, Icarus Verilog, OpenROAD and
Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which CI prints.

```
make coder                  # the whole coder at typical (sine and idle), printing its figures
make test                   # pytest, the pending list, then signoff run on every configuration
make step CORNER=ss_cold    # one bench at one corner (step linearity ota idle ramp sine comparator clockgen logic model flow)
make core-step CORNER=tt    # the drawn core alone, extracted (signoff/integrator.toml)
make doc/integrator_layout.png
make crossings              # outside CI: the blocks' shortest benches at the crossings
make crossings-linearity    # outside CI: step linearity at 85 C and 1.14 V
make overload CORNER=tt     # outside CI: 400 Hz at 0.6 V differential, then idle
make model CORNER=ff_hot    # the model bench at one corner
make flow                   # the logic's OpenROAD flow and its slacks
make gates-step             # outside CI: the routed gates at transistor level in the step bench
make doc-plots              # the datasheet's plots from the step, idle and model runs at tt
make noise-budget           # the model's idle noise source by source (doc/noise_budget.txt)
make overload-curve         # the largest sine against frequency from the model (doc/overload_curve_tt.png)
make draw-record            # the worst mismatch draw at 2^20 against 2^22 clocks (doc/draw_record.txt)
```

CI runs `.ci/run`, which installs make and the Python packages in requirements.txt (KLayout's
among them, for the layout script) and then runs `make test`.

## Layout

The integrator core is drawn by layout/integrator.py, one klayout.db script that reads the
devices, nets and sizes from spice/integrator.spice and spice/ota.spice and places the kit's
PCells and standard cells one at a time. The Makefile writes build/gds/integrator.gds, which is
not committed.

- C_I is two rows of 75 um MIM squares with their trims, one row a side.
- The parcel array is 12 columns of 13 units of 2.5 um, one parcel side a column, in the column
  order M2P M2N P1P P1N M2P M2N | M2N M2P P1N P1P M2N M2P, so that each side's centroid lies on
  the middle line, inside a ring of dummies with both plates on VSS. The odd unit of each side
  leaves its centroid up to one unit off in the other direction.
- The OTA's input pair and its sinks are split in halves and placed ABBA.
- Devices stand in rows. Each terminal reaches its net's Metal3 track in the channel beside the
  row, and every net has a Metal4 trunk at the left edge, where the ports are labelled.
  Top-plate nets take the first tracks, with VSS between them and the switched lines.
- Each MOS row starts with a substrate or well tie and repeats it every 10 um. A tie also goes
  before a device when the next tie, right after it, would leave the top of an active between the
  two more than 19.8 um from both, since the kit's latch-up rules LU.a and LU.b want every part of
  an active within 20 um of a tie of its kind. The script stops if one device is too wide for the
  ties on its two sides.

![Integrator core](doc/integrator_layout.png)

signoff/integrator.toml (kind analog) judges the core alone. DRC runs the kit's KLayout deck,
whose LU.b marks only an N+ active that no tie grown by 20 um touches at all, not each part of
one; the parts were measured once, on the GDS of commit 256e947, by a script that is not in the
project or CI (doc/failures.rst, Integrator layout). LVS matches Magic's extraction with netgen,
and the step row runs benches/integrator_step.spice, where the phases come from kit inverters
with the clock generator's timing at tt and the outputs drive a copy of the comparator's
subtractor. Magic writes every transistor finger as its own device, so layout/merge_fingers.py
joins the fingers that share all four terminals before simulation. That took the core from 227
to 109 MOS devices and the whole-coder step bench from 218 to 165 CPU-seconds at tt, with the
same step and θ.

`signoff run signoff/integrator.toml` in the CI run of commit bfd74a9 ended SIGNOFF PASS:

| Figure | Value |
|---|---|
| DRC errors (kit deck) | 0 |
| LVS | 356 devices and 19 ports match |
| Area | 0.308 mm2 |
| Extracted wiring capacitance | 3,666 fF |
| Step, extracted core alone (tt, ss_cold, ff_hot) | 1.999, 1.987, 2.014 mV |
| Faults caught | parcel_unit_open (LVS), integrator_ci_square (step, 2.15 to 2.17 mV) |

Magic extracts about 0.37 fF between the plates of each 2.5 um parcel unit beside its MIM
device, which adds to the unit's 9.8 fF, while C_I's squares gain far less in proportion. Before
the trim the extracted step was 2.05 to 2.08 mV. C_I's trim squares (XCIP8, XCIN8) are now
42.4 um, sized for that capacitance, and the drawn C_I still comes from the schematic's list.
The core's own step bench (`make core-step CORNER=tt`, 9.9 clocks with four reset clocks and
four steps) took 29 CPU-seconds at tt on commit f753281, about 3 CPU-seconds a clock.

### Comparator

layout/comparator.py draws the comparator from spice/comparator.spice in the same way. The four
70 um sampling squares form a cross quad with a dummy strip at each outer edge, the preamplifier's
input pair and loads are split in halves and placed ABBA, and the StrongARM, its capacitors and
the SR latch's kit cells are drawn mirrored about the block's axis. The routing is mirrored too.
Each differential pair runs as neighbours between VSS shields in every channel and in the trunk
bank, and a Metal5 plate on outp stands for the substrate capacitance of the bottom plate of XCL
on outn. Without that symmetry the drawn comparator got its 1 mV decisions wrong
(doc/failures.rst, Comparator layout). Every port ends on Metal4 at the block's right edge.
Magic names the devices that it extracts by number, so layout/name_devices.py gives each merged
device its schematic name, which the comparator bench's .noise section reads.

Extracted into the whole coder, the drawn comparator decided 4 of about 1,500 closed-loop
decisions against the preamplifier's sign, each with the preamplifier output within 132 uV of
zero and all towards 1. Its latch decides 1 down to about -135 uV at the preamplifier output at
tt, about 18 uV at the input. Until that offset is removed the whole-coder benches simulate the
comparator's schematic, and signoff/comparator.toml judges the drawn block alone.
`make comparator-offset` (doc/comparator_offset_tt.txt, commit 3fd60d0) gives the drawn
comparator's input offset over 30 seeded mismatch samples at tt as -1.92 to 1.83 mV (σ 0.76 mV),
and its kickback within 10 ns of the strobe as 2.8 to 3.1 mV on FBP or FBN alone, 0.13 to
0.56 mV on FBP - FBN and 0.22 to 0.46 mV on INP or INN, each driven through 1 kOhm.

![Comparator](doc/comparator_layout.png)

### Clock generator

layout/clockgen.py places the kit cells in five rows, with phase 1 mirrored about the shared row
from phase 2, so that the two gaps match, and the nine phase drivers at the right edge, which
faces the core. The four delay elements' rppd resistors and cmim capacitors stand in a column
beside the rows, the two gap elements' side by side and the two late elements' side by side. The
extracted wiring lengthened the gap and the early lead, so the rppd are 78 and 31 um instead of
87.6 and 40 um (doc/failures.rst, Clock generator layout).

![Clock generator](doc/clockgen_layout.png)

### Macro

layout/coder.py places the integrator, the comparator, the clock generator and the logic's routed
GDS from the flow, and draws the logic's four output buffers and the power-down switches. The
logic, the clock generator and the comparator (flipped, so that its ports meet the clock
generator's) form a column left of the integrator. The lines between them run in a channel of
Metal4 tracks, ordered digital lines, VDD, phases, VSS and analog lines, so that no phase line
runs beside a reference, a common mode or the comparator's inputs, and no wire crosses a block.
VSS and VDD rings run on TopMetal2 and TopMetal1, and every signal pin is on Metal4 at the bottom
edge. Magic writes the LEF abstract (`make build/lef/dm_coder.lef`), which layout/lef_pins.py
reads back for every port of the bare top.

![Macro](doc/macro_layout.png)

The macro's LVS compares it against the bare top of spice/dm_coder.spice, with the logic as the
flow's gates exactly as routed plus the four buffers and no SPEF capacitors
(build/gates/dm_logic_lvs.spice). Its one row is the power-down current with CLK running at the
pin (benches/macro_powerdown.spice), on the flat extraction, which needs no clocked transient of
the kit flip-flops.

In the CI run of commit bfd74a9 the three configurations of the drawn blocks gave:

| Figure | Comparator | Clock generator | Macro |
|---|---|---|---|
| Verdict | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF OPEN (powerdown_current_hot) |
| DRC errors (kit deck) | 0 | 0 | 0 |
| LVS | match | match | match, 1,137 devices and 17 ports |
| Size | 254.4 x 442.4 um | 68.5 x 120.0 um | 1,073.4 x 748.4 um (0.803 mm2) |
| Extracted wiring | 1,428 fF | 395 fF | 7,162 fF |
| Row (tt, ss_cold, ff_hot) | decision 2.48, 4.30, 1.64 ns (at most 8) | gap 17.10, 17.93, 17.03 ns (at least 15) | power-down 43.9 nA at tt (at most 100), 1,081 nA at ff_hot (at most 1,000, open) |
| Layout fault caught by LVS | comparator_load_split | clockgen_delay_defaults | macro_logic_outputs_swapped |

The LEF abstract (build/lef/dm_coder.lef) is CLASS BLOCK, 1,073.445 by 748.370 um. Its signal
pins are on Metal4 at the bottom edge, from left to right TEST_BIT, TEST_EN, RST_N, OVL, BIT, PD,
CLK, IBIAS_CMP, IBIAS_OTA, VCMI, INP, INN, VCM, VREFN and VREFP, and VSS and VDD are on TopMetal2
on the rings. The flat macro's power-down bench runs 16 clocks at tt and ff_hot. In the CI run of
commit bfd74a9 each took about 70 minutes beside the other configurations, and ff_hot used 57
CPU-minutes, some 210 CPU-seconds a clock. Its time-out is 150 minutes (doc/failures.rst,
Simulation cost).

## Simulation cost

| CI run | Value |
|---|---|
| `.ci/run` on a clean clone of commit bfd74a9, `/usr/bin/time -v` | 34,725 s user and 187 s system, 582 CPU-minutes |
| Wall time on 8 cores | 89 minutes (656% CPU), the macro's sign-off beside the others |
| On 2 cores | about 291 minutes, past CI's 120 |
| Whole-coder clocks simulated | 3,137, with the wake and power-down benches, and 32 clocks of the flat macro at some 210 CPU-s a clock |
| Earlier: `.ci/run` on commit e06a365, with the same benches | 496 CPU-minutes, 79 minutes on 8 cores |
| Earlier: `.ci/run` on commit 976ad65, before the comparator, the clock generator and the macro were drawn | 347 CPU-minutes, 58 minutes on 8 cores |
| Earlier: `.ci/run` on commit f753281, before power-down and OVL | 252 CPU-minutes for 2,828 clocks, 45 minutes on 8 cores |

The budget is whole-coder clocks times CPU-seconds a clock. The clocks are the simulated time of
each run, reset included:

| Bench | Runs | Clocks a run | Clocks | CPU-s a clock |
|---|---|---|---|---|
| step (open loop) | 33 (3 corners, 30 samples) | 16.9 | 557 | 4.6 at tt |
| linearity (open loop) | 3 | 181.9 | 546 | 4.9 at ff_hot |
| idle | 3 | 251.1 | 753 | 5.65 at ss_cold, 5.81 at ff_hot |
| ramp | 3 | 213.1 | 639 | 5.32 at ss_cold, 5.51 at ff_hot, 5.38 at tt |
| sine | 1 (tt) | 333.1 | 333 | 5.67 |
| wake | 3 | 72.1 | 216 | not measured alone |
| powerdown (static, gates at transistor level) | 3 | 31.1 | 93 | not measured alone |

The CPU figures are `/usr/bin/time -v` of single `signoff sim` runs with six to eight
simulations sharing the 8 cores: idle, ramp and sine on commit cbb62c4, whose circuits are those
of commit f753281, linearity, model and flow on commit 6ce4dc4, and step from a copy of its
four-step deck before that deck was committed. At about 5.5 CPU-s a clock the transients take
some 240 CPU-minutes, and the model bench, flow, extraction, DRC, LVS, the faults and pytest
the rest. Each bench's time-out in signoff/coder.toml is at least four times its CPU time
(sine 160 minutes for 31.5, idle 120 for 24.3, ramp 120 for 19.6, linearity 90 for 14.9, and
signoff's default of 30 for step at 1.3, the model bench at 1.6 and the flow at 1.2 at tt). The Makefile gives signoff `-j $(nproc)`, but signoff starts the runs
in the order of the locked limits file's rows, so the 33 step runs went first and the idle runs
at ss_cold and ff_hot, started 18 minutes in, set the end (signoff/pending, run_order).

In the whole-coder benches the integrator and the clock generator are their extracted netlists
with the fingers merged: 124 MOS devices, 232 MIM capacitors and 1,113 wiring capacitors, and 138,
4 and 569 with four rppd. The comparator is its schematic (the drawn one extracts to 47, 13 and
285), and the logic is its RTL in d_cosim. Drawing the blocks did not raise the cost a clock: the
wake bench at tt took 401 CPU-seconds with the comparator and the clock generator on their
schematics (commit 20bc9e3) and 388 with both extracted (the working tree of commit 3fd60d0),
`/usr/bin/time -v` of single `signoff sim` runs while other simulations shared the cores.
Most of the time points fall in the clock edges. The transient options are gear, reltol = 3e-4
and trtol = 1, chosen on closed-loop decision counts (doc/failures.rst, Simulation), and they are
not a lever here. The largest step is 20 ns in every whole-coder deck (benches/coder_rig.inc),
because with 50 ns about 2% of the runs stopped at a rising CLK edge; it costs about 7% more a
clock than 50 ns (doc/failures.rst, Numerical stops at rising CLK edges). The CPU figures in the
table above are from runs with 50 ns.

What has been cut, with its record in doc/failures.rst:

- The open-loop step and linearity decks run the integrator, clock generator and logic with the
  comparator's subtractor as the load (benches/comparator_load.inc), so its strobe edges add no
  time points. The step bench is 16.9 clocks with four steps instead of 28.9 clocks, the linearity
  windows five steps each, and the idle bench 250 clocks after the clock starts instead of 300.
- The clock generator makes 14% fewer time points a clock. Ideal phases into the same drivers and
  loads still cost about 420 accepted and rejected points a clock against 675, so the clock
  edges alone leave little more to cut.
- The logic built by Verilator instead of Icarus was no faster, and KLU was slower.

From 333 CPU-minutes at the second review, `.ci/run` came down to 252, still over the 180 that
two cores need within 120 minutes. The closed-loop idle, ramp and sine runs alone are 1,725
clocks, about 160 CPU-minutes at today's cost a clock, and none of them may lose a corner. The
miss stays open in signoff/pending (cpu_budget) with these figures.

## Model

model/coder.py is the coder's error-budget model in numpy and scipy. It runs the loop clock by
clock with the parcel charges from the capacitors and the reference, C_I, the OTA's finite gain
as a leak, the parcel units' mismatch, the parcels' sampled kT/C, the OTA's sampled white and 1/f
noise and the comparator's input-referred noise, each source seeded. The bit stream is decoded by
an ideal matched integrator and a 300 to 3400 Hz band, over 2^22 clocks.

The command bench `model` (model/bench.py) sets the model's parameters at each corner from its own
simulations through signoff's header and netlist: the extracted core's step and θ, the OTA's gain
and .noise with its loop gain, and the comparator's preamplifier .noise with the kT/C of its
sampling capacitors. Each noise figure is an estimate from .noise. The capacitances come from the
netlist, with the capacitance that the extraction puts between each parcel's plates, and the
model's step is compared with the transistors' (model_step). tests/test_model.py checks the
model against known answers: the idle tones and their powers at two values of θ, granular noise,
the comparator's term, kT/C, OTA and 1/f noise, the step and slope overload.

Every transfer also carries charge beyond the parcels, from switch injection and the OTA's
systematic offset. The bench takes it from the core's step run as one charge of one sign on
both bits, so the model's θ follows the transistors' (model_theta) while its mean step stays the
parcels' (model_step). The bench also computes the OTA's input-referred offset σ from the kit's
lv mismatch parameters for the input pair, sinks and loads, with their gm from the OTA deck's
operating point. With `--draws 30` the model then runs 30 seeded draws of unit mismatch and OTA
offset, 2^20 clocks each, and prints the worst idle noise (idle_noise_worst_db) and the worst
in-band idle line, read with the noise sources off (idle_tone_worst_db). The draws take about a
minute of CPU a corner, and the whole model bench about two (`/usr/bin/time -v` of `signoff sim
signoff/coder.toml model` at the three corners on commit e6bf85b: 381 CPU-seconds).

## Logic flow

flow/run.sh runs the kit's stock OpenROAD flow on rtl/dm_ctrl.sv with the slow and fast Liberty
corners and a 5% derate, then times the routed result at each corner and reads the router's
violation count. flow/dm_ctrl.sdc times PH2 as a clock, so the SEL_M2 latch is timed, and gives
CMP and TEST_BIT 4 ns to reach SEL_M2 before PH2 rises. The script fails on any endpoint that
has no constraint. The routed logic is 34 cells (`make flow` on commit 89d10bd).

## Open items

signoff/pending lists every row that is not met yet, with its reason: the clock generator's
misses at the crossings (four attempts to mend them are recorded in doc/failures.rst), the CPU
budget of `.ci/run` (582 CPU-minutes against 180 in the CI run of commit bfd74a9), signoff's
fixed start order of the runs, the power-down current at ff_hot (1,088 nA against 1,000), OVL's
one clock on the sine bench, and the findings in the plan documents. CI prints the list before
it runs signoff.
