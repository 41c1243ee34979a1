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

RESULTS_TABLE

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
| integrator | spice/integrator.spice | switches, C_I, reset, ota and parcel_array |
| ota | spice/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes and SC CMFB |
| parcel_array | spice/parcel_array.spice | 2 x (25 + 49) cap_cmim units of 2.5 x 2.5 um, one instance each |
| comparator | spice/comparator.spice | SC subtractor, PMOS preamp, StrongARM and SR latch |
| clockgen | spice/clockgen.spice | non-overlapping phases, early phases, strobe, drivers |
| dm_logic | spice/dm_logic.spice | kit standard cells: bit select, output register, reset counter |

## Use

The sign-off tool `signoff` must be on the PATH, with ngspice and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which CI prints.

```
make coder      # the whole coder at typical, printing its figures
make test       # pytest, then signoff run on every configuration, then the pending list
```

CI runs `.ci/run`, which installs make and the Python packages in requirements.txt and then
runs `make test`.

## Simulation cost

The whole coder (about 650 PSP transistors and 370 MIM capacitors) runs at about 11 CPU-seconds
a clock at typical in ngspice 45 (step bench, 29 clocks in 317 s), against the 3 CPU-seconds
that the plan assumed. The kit standard cells of dm_logic and clockgen hold half of the
transistors, and every clock edge costs several hundred time points. The whole-coder decks run
with chgtol = 1e-16, which roughly doubles the cost, because with the default charge tolerance
ngspice stalled with "Timestep too small" every 5 to 30 clocks. Even so, some corner and
mismatch runs still stall (doc/failures.rst has the reduction of the stall to one kit flip-flop).
Each run that stalls fails its rows, and those rows stand in signoff/pending.

## Open items

signoff/pending lists every row that is not met yet, with its reason, and every part of the
specification that is not built yet: the Python model, the RTL and its flow, the drawn integrator
core and its configuration of kind analog, the four planted faults, the crossings run, the
overload run and the datasheet. CI prints the list before it runs signoff.
