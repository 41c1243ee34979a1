ottslope delta-modulation coder
===============================

The ottslope coder turns a differential voiceband signal into a one-bit stream at 1.024 MHz. It
is a single-integration delta modulator for a wearable health patch that records heart, lung and
speech sounds, and the patch's digital core decodes and filters the stream. It is built on the
IHP SG13G2 kit's sg13_lv devices and runs from 1.14 to 1.26 V over -20 to 85 C.

The integrator is a charge-parceling switched-capacitor integrator. Every clock adds a +1 parcel
of 25 MIM units, and every one bit removes a -2 parcel of 49 units. The mean step σ is 2.0 mV
differential, and the up and down steps differ by a planned asymmetry θ = 1/49 = 2.04%, which a
unit count sets. The idle pattern then repeats every 49 clocks or so, and its tones lie at
multiples of about 20.9 kHz, far above the 300 to 3400 Hz band. The method is the planned step
asymmetry and charge parceling of Laane and Murphy, "Delta Modulation Codec for Telephone
Transmission and Switching Applications", Bell System Technical Journal, 1970, Sections II and
III.

Key figures
-----------

The figures below come from the runs named under Results.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Conditions
   * - Mean step σ
     - 1.987 to 2.014 mV
     - differential, three corners, extracted integrator
   * - Asymmetry θ
     - 2.11 to 2.13%
     - 1.74 to 2.47% over 30 mismatch samples at tt
   * - Full scale at 800 Hz
     - 0.41 V peak
     - differential, where 2πfA = σ fs
   * - In-band idle noise
     - 78.6 dB below full scale
     - 300 to 3400 Hz, model with each corner's noise estimates, worst corner
   * - In-band idle noise over mismatch
     - 78.4 dB below full scale
     - worst of 30 seeded mismatch draws, worst corner
   * - Input range
     - ±0.45 V up to 725 Hz, 0.096 V at 3.4 kHz
     - differential sine, σ fs/(2πf) above 725 Hz (see Input range)
   * - Output swing
     - ±0.45 V
     - differential
   * - Supply power
     - 102.2 uW
     - tt, coding a 3.2 kHz sine
   * - Macro size
     - 1,073.4 x 748.4 um (0.803 mm2)
     - dm_coder with its rings, 17 pins

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - CLK
     - in
     - 1.024 MHz. PH1 runs while it is high and PH2 while it is low.
   * - RST_N
     - in
     - Low resets. INT_RST holds the integrator for 12 clocks after it rises, and CLK may
       start only at its release.
   * - PD
     - in
     - High for power-down. A kit clock gate stops the clock of the clock generator and the
       logic after a whole pulse, every phase is held off, and the bias pins are held at VSS,
       so the bias generator should be off as well. Leaving power-down is a reset of 12
       clocks. Its release is timed against CLK as RST_N's is.
   * - INP, INN
     - in
     - Differential input, common mode VDD/2, within the input range below. Each pin is
       sampled onto 14.7 pF through a 16/32 um transmission gate in PH2, so the source must
       settle that load within about 450 ns (the benches drive it through 1 kOhm).
   * - VREFP, VREFN
     - in
     - Step reference, VDD/2 ± 0.125 V.
   * - VCM
     - in
     - Output common mode of the integrator, VDD/2.
   * - VCMI
     - in
     - Input common mode of the OTA and the comparator, 0.30 V.
   * - IBIAS_OTA, IBIAS_CMP
     - in
     - 5 uA each, flowing into the pin from a source at VDD.
   * - TEST_EN, TEST_BIT
     - in
     - With TEST_EN high, TEST_BIT replaces the comparator's decision, so the integrator can be
       stepped open loop.
   * - BIT
     - out
     - The coded bit, registered on the rising edge of CLK.
   * - OVL
     - out
     - High in each clock whose last four bits are equal, registered with BIT, as on CVSD
       codecs. The idle pattern has at most two equal bits in a row, and runs of four begin
       near half the slope limit σfs, so OVL marks a slope from about half of overload. It is
       low through reset and power-down and for the first four bits after them.

Operation
---------

The clock generator splits each 976.6 ns period into PH1 and PH2 of about 470 ns, with a
non-overlap gap of 15 to 25 ns. The early phases PH1E and PH2E open 3 to 5 ns ahead of their
phases, so the parcels' charge is fixed at the virtual ground by the top-plate switches.

- In PH1 the parcels' top plates sit at VCMI and their bottom plates at the references. The
  comparator's sampling capacitors see the integrator output y, so its preamplifier sees y less
  the input sampled in the previous PH2. The StrongARM stage strobes at the end of PH1, and an SR
  latch holds the decision (CMP) for a whole clock.
- In the gap the decision passes through the logic to SEL_M2, 4 ns ahead of PH2.
- In PH2 the +1 parcel swaps its references into the OTA's virtual grounds. On a one bit
  (SEL_M2 high) the -2 parcel joins with its references swapped the other way. On a zero bit
  both of its switch sets stay open, so it moves no charge and adds no noise. The comparator
  samples the input.

The bit decided on y sets the very next step, so there is no loop delay. BIT is registered on
CLK for the output pin.

While RST_N is low and for 12 clocks after it rises, INT_RST ties both virtual grounds to VCMI
and shorts the outputs while the common-mode feedback holds VCM. The coder tracks within 13
clocks of the release at every corner.

PD high powers the coder down. The kit clock gate in the clock generator stops the clock of the
clock generator and the logic after a whole pulse, so power-down is entered after a complete
clock and left with a whole PH1. Every phase is held off, so every parcel and sampling switch is
open, and INT_RST is high, so the virtual grounds are tied to VCMI. The bias pins are held at VSS,
the OTA's and the comparator's mirror lines are switched off, and the integrator's outputs are
held at VSS with their ties to VCM open. BIT and OVL are low. Leaving power-down is a reset: 12
clocks of INT_RST, after which the coder tracks as after RST_N. With CLK running at the pin the
coder draws 41.0 nA at tt and 12.8 nA at ss_cold, and 1,089 nA at ff_hot, which misses the
project's 1 uA (`signoff sim signoff/coder.toml powerdown` on merge commit 390c922, with the
logic as its routed gates at transistor level; 41.1, 12.8 and 1,088 nA in the CI run of commit
976ad65).

OVL is high in each clock whose last four bits are equal, registered with BIT. Its history is
cleared by RST_N and PD and held clear while INT_RST is high, so it first rises on the fourth bit
after a release. On the sine bench (3.2 kHz, 6 dB below overload) it is high for one clock of
300, at the sine's steepest fall, because the down step is σ(1 - θ) and a run of three ones can
leave y above x (`signoff sim signoff/coder.toml sine --corner tt` on commit 21971c0).

A decoder is an ideal integrator with the same up and down steps, followed by the band filter.
The model's figures below use exactly that decoder.

Input range
-----------

The coder overloads on slope as well as on level. The integrator moves by one step a clock at
most, so a sine of peak A at frequency f is tracked only while 2πfA stays below σ fs. The
largest input is the smaller of the ±0.45 V output swing and σ fs/(2πf), and the swing sets it
only up to about 725 Hz. Above that frequency a larger sine outruns the integrator near its zero
crossings, and the output lags until the input's slope falls back below σ fs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Frequency
     - Largest sine at σ = 2.0 mV (V peak, differential)
     - Model at tt, σ = 2.074 mV (V peak, differential)
   * - 300 to 725 Hz
     - 0.45
     - 0.45
   * - 800 Hz
     - 0.407
     - 0.423
   * - 1 kHz
     - 0.326
     - 0.339
   * - 2 kHz
     - 0.163
     - 0.172
   * - 3.4 kHz
     - 0.096
     - 0.102

The second column is the limit at the design's mean step. The model takes a sine as tracked
while its decoded output stays within 2.5σ of the input, as the sine_track row does, and finds
the largest such amplitude by bisection at each frequency. Its curve lies between 1% below and
5% above σ fs/(2πf) for its own step over the band, highest at the top of the band, where the
2.5σ allowance is a larger share of a period. The plot was made by `make overload-curve`
(doc/plots.py) on commit d9cccbd, from the model bench's parameters at tt.

.. image:: overload_curve_tt.png

Results
-------

Every row of the specification is listed below, with its limit, its value at each corner, and
where the value comes from. Every value is from `.ci/run` on a clean clone of commit bfd74a9,
which ended SIGNOFF OPEN on signoff/coder.toml and signoff/macro.toml, whose only misses are
rows open in signoff/pending, and SIGNOFF PASS on the integrator's, comparator's and clock
generator's configurations. The rows marked open stand in signoff/pending with their reasons. The transistor
rows are at transistor level, with the extracted netlists of the integrator and the clock
generator in every whole-coder bench and the other blocks on their schematics, the comparator's
because its drawn latch still has a residual offset (signoff/pending, comparator_extracted). The model rows come from the
model bench of the same run. At each corner it runs the extracted core's step, the OTA's gain,
operating point and .noise and the comparator's .noise, and reads the capacitors and the OTA's
device sizes from the netlist. Its noise figures are estimates from .noise, because ngspice has
no periodic noise analysis. The flow rows come from the flow script of the same run, which routes
rtl/dm_ctrl.sv with the kit's stock OpenROAD flow and times it at the slow and fast Liberty
corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 22 13 11 11 11 32

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - step (mV)
     - 1.9 to 2.1
     - 1.999
     - 1.987
     - 2.013
     - extracted core in the whole coder
   * - step of the core alone (mV)
     - 1.9 to 2.1
     - 1.999
     - 1.987
     - 2.014
     - extracted core
   * - theta (%)
     - 1.0 to 3.0
     - 2.118
     - 2.127
     - 2.097
     - extracted core in the whole coder
   * - theta_mismatch (%)
     - 1.0 to 3.0
     - 1.53 to 2.37
     -
     -
     - extracted core, 30 samples
   * - step_linearity (%)
     - at most 2.0
     - 0.060
     - 0.056
     - 0.084
     - extracted core in the whole coder
   * - ramp_track (σ)
     - at most 2.5
     - 1.70
     - 1.69
     - 1.72
     - whole coder
   * - sine_track (σ)
     - at most 2.5
     - 1.76
     -
     -
     - whole coder
   * - idle_theta (%)
     - 1.0 to 3.0
     - 2.098
     - 2.105
     - 2.105
     - whole coder
   * - startup (clocks)
     - at most 20
     - 12
     - 13
     - 0
     - whole coder
   * - reset_clocks
     - 12
     - 12
     - 12
     - 12
     - whole coder
   * - idle, ramp and sine wrong decisions
     - 0
     - 0 of 238, 0 of 200, 0 of 320
     - 0 of 238, 0 of 200
     - 0 of 238, 0 of 200
     - whole coder
   * - power (uW)
     - at most 200
     - 102.6
     -
     -
     - whole coder
   * - power_margin (uW), project row
     - at most 120
     - 102.6
     -
     -
     - whole coder
   * - ota_pm (deg)
     - at least 60
     - 80.0
     - 81.5
     - 78.0
     - OTA schematic
   * - ota_cm_pm (deg)
     - at least 60
     - 91.4
     - 87.0
     - 92.1
     - OTA schematic
   * - ota_dc_gain (dB)
     - at least 66
     - 87.7
     - 88.3
     - 85.6
     - OTA schematic
   * - comparator_decision (ns)
     - at most 8
     - 1.47
     - 2.59
     - 0.94
     - comparator schematic
   * - comparator_errors
     - 0
     - 0
     - 0
     - 0
     - comparator schematic
   * - clock gap (ns)
     - 15 to 25
     - 17.10 to 21.00
     - 17.93 to 22.54
     - 17.03 to 20.67
     - clock generator, extracted
   * - clock early lead (ns)
     - 3 to 5
     - 3.71 to 3.73
     - 4.33 to 4.37
     - 3.51 to 3.53
     - clock generator, extracted
   * - idle_noise (dB below full scale)
     - at least 70
     - 79.4
     - 80.2
     - 78.5
     - model
   * - idle_noise_stretch (dB), stretch
     - at least 76
     - 79.4
     - 80.2
     - 78.5
     - model
   * - idle_noise_margin (dB), project row
     - at least 78
     - 79.4
     - 80.2
     - 78.5
     - model
   * - idle_noise_draws (dB), project row
     - at least 78
     - 79.2
     - 79.9
     - 78.4
     - model, worst of 30 draws
   * - snr_800 (dB), stretch
     - at least 62
     - 67.7
     - 67.9
     - 67.5
     - model
   * - model_step (%)
     - at most 3
     - 0.44
     - 0.38
     - 0.53
     - model against the extracted core
   * - model_theta (%), project row
     - at most 5
     - 0.44
     - 0.38
     - 0.53
     - model against the extracted core
   * - logic_failures, logic_reset_unknowns
     - 0
     - 0, 0
     -
     -
     - RTL in Icarus
   * - flow_slack_slow, flow_slack_fast (ns)
     - at least 0
     - 0.384, 0.166
     -
     -
     - routed gates, slow and fast Liberty
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed gates
   * - powerdown_current (nA), CLK running
     - at most 100 at tt
     - 43.3
     - 15.4
     -
     - whole coder, routed gates at transistor level
   * - powerdown_current_hot (nA), open
     - at most 1,000 at ff_hot
     -
     -
     - 1,086
     - whole coder, routed gates at transistor level
   * - powerdown_held, clock_powerdown_phases
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - whole coder; clock generator, extracted
   * - clock_phase_min (ns), entry and exit included
     - at least 450
     - 471.05
     - 470.25
     - 471.16
     - clock generator, extracted
   * - wake_clocks
     - at most 20
     - 12
     - 13
     - 6
     - whole coder
   * - wake_reset_clocks
     - 12
     - 12
     - 12
     - 12
     - whole coder
   * - wake_outputs, wake_decisions
     - 0
     - 0, 0 of 40
     - 0, 0 of 40
     - 0, 0 of 40
     - whole coder
   * - sine_ovl (clocks), open
     - 0
     - 1
     -
     -
     - whole coder
   * - DRC errors, LVS
     - 0, match
     - 0, 356 devices and 19 ports
     -
     -
     - integrator layout

Stretch rows gate nothing, and the value printed against them is the model's. Project rows are
the project's own margins beyond the specification. A missed one stays open in signoff/pending
with its reason.

Waveforms
---------

The plots are made by `make doc-plots` (doc/plots.py) from its own step, idle and model runs at
tt, and each names the commit it ran on.

The step bench walks the integrator open loop through the logic with TEST_EN high and SEL_M2
alternating, so the output climbs by 2σθ every two clocks.

.. image:: step_tt.png

In the idle channel the loop settles into its planned pattern at once. A double one comes every
47 to 49 clocks, where y has climbed by the asymmetry, which is the θ that the idle bench reads
from BIT.

.. image:: idle_tt.png

Noise
-----

In-band idle noise is judged on the model, whose noise sources are set at each corner from the
benches. The idle spectrum at tt shows the noise rising towards low frequencies, where the
integrated kT/C, OTA and comparator noise accumulate, and the idle tones well above the band.

.. image:: idle_spectrum_tt.png

The table gives the in-band idle power of the loop alone and with one source at a time
(doc/noise_budget.txt, `make noise-budget` on commit 0a4b8fd). The comparator's noise and the
parcels' kT/C are now about equal and the largest terms at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - tt (V2, dB)
     - ss_cold (V2, dB)
     - ff_hot (V2, dB)
   * - loop alone
     - 3.9e-11, 93.3
     - 1.2e-11, 98.2
     - 6.3e-11, 91.3
   * - comparator
     - 4.3e-10, 82.9
     - 3.8e-10, 83.4
     - 5.2e-10, 82.1
   * - parcel kT/C
     - 4.6e-10, 82.6
     - 4.1e-10, 83.0
     - 5.8e-10, 81.7
   * - OTA 1/f
     - 1.8e-10, 86.7
     - 2.1e-10, 85.9
     - 2.0e-10, 86.4
   * - OTA white
     - 1.0e-10, 89.1
     - 9.0e-11, 89.6
     - 1.4e-10, 88.0
   * - OTA offset
     - 3.2e-11, 94.2
     - 1.2e-10, 88.5
     - 7.0e-11, 90.8
   * - parcel mismatch
     - 4.7e-11, 92.5
     - 1.5e-11, 97.5
     - 7.6e-11, 90.5
   * - all sources
     - 9.4e-10, 79.5
     - 7.8e-10, 80.2
     - 1.19e-9, 78.5

Each source runs with the loop's own idle pattern, so the rows do not add up. The comparator's
estimate is 32.3, 28.8 and 36.8 uV rms at tt, ss_cold and ff_hot, about a third of its earlier
63 to 84 uV. Its two 70 um sampling squares a side (14.7 pF) bring the kT/C down, and its
preamplifier runs at 18 uA with a 96 um2 pair. The OTA's 1/f coefficient is 6.7e-12, 5.8e-12
and 7.8e-12 V2, input-referred (the model bench of the same run).

The SNR of an 800 Hz tone rises about 1 dB for each dB of level up to 5 dB below overload and
falls at overload itself. At 6 dB below overload the model gives 67.9 dB at tt. The dip at 35
dB below overload is a pattern of the loop at that level, which the model shows and which was not
studied further.

.. image:: snr_800_tt.png

Mismatch draws
~~~~~~~~~~~~~~

The idle noise above is one seeded draw (seed 1). The specification's figure is untrimmed, so
the model bench also runs 30 seeded draws inside the model at each corner, seeds 1 to 30. Each
draw has its own unit mismatch, OTA offset and noise sequences:

- The parcel units draw the kit's cap_cmim mismatch of 1% over √(area in um2), 0.4% for a
  2.5 um unit.
- The OTA's offset is drawn from an input-referred σ that the model bench computes for the
  corner. The kit's lv mismatch parameters (threshold, mobility, width and length, each scaled
  as the kit's model card scales it) are applied to the input pair, the sinks and the loads,
  with sizes from the netlist. Each device's current error is referred to the input by the
  input pair's gm from the OTA deck's operating point.
- An offset v between the virtual grounds takes C v/2 a side from every parcel switched in, so
  it lowers θ by about 0.41 points a millivolt.

Each draw runs 2^20 clocks, which keeps the draws at about a minute of CPU a corner. The in-band
line of a draw is read on the same draw with the noise sources off, as the strongest line with
the window's main lobe summed. The noise only dithers the lines, so this bounds the draw's
tones, and the figure does not depend on the bin width.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - OTA offset σ (uV, input-referred)
     - 327
     - 321
     - 335
   * - idle noise, seed 1 (dB below full scale)
     - 79.6
     - 80.2
     - 78.6
   * - idle noise, worst of 30 draws (dB)
     - 79.2 (seed 25)
     - 80.0 (seed 11)
     - 78.4 (seed 17)
   * - strongest in-band idle line, worst of 30 draws (dB)
     - 82.8 (seed 30)
     - 82.8 (seed 28)
     - 82.8 (seed 30)
   * - θ over the draws (%)
     - 1.80 to 2.37
     - 1.81 to 2.37
     - 1.78 to 2.35

The figures are from the model bench of the CI run of commit f753281. The worst draw lies within
0.4 dB of seed 1, because the comparator's noise scrambles the idle pattern whatever θ the draw
gives. `make draw-record` (doc/draw_record.txt, commit 0a4b8fd, the same circuits with the
eight-step core bench) ran the same draws at the full 2^22 clocks. There the worst draw read
0.03, 0.10 and 0.18 dB higher at tt, ss_cold and ff_hot, so the shorter record errs low, and the
strongest line was the same to 0.01 dB.

The OTA's σ agrees with the 0.31 mV that 30 mismatch samples of the OTA bench gave at tt
(design review D1). The draws spread θ over 1.80 to 2.37% at tt, less than the 1.74 to 2.47% of
the 30 transistor samples of theta_mismatch. The mismatch of the switches and of devices outside
the OTA's three pairs is not drawn in the model.

Asymmetry in the model
~~~~~~~~~~~~~~~~~~~~~~

The model's steps come from the parcels and the reference, but every transfer also carries
charge beyond them, from switch injection and the OTA's systematic offset (design review D1).
Without it the model's θ is 1.87, 1.88 and 1.85% at tt, ss_cold and ff_hot, against the
transistors' 2.11%. The model bench therefore takes that charge from the corner's step run. It
is the charge that makes the model's up step less its down step equal the transistors', taken
as one value of one sign on both bits, so it moves θ and leaves the mean step to the parcels.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transfer charge (fC, both sides)
     - 0.306
     - 0.327
     - 0.280
   * - θ, model (%)
     - 2.115
     - 2.124
     - 2.099
   * - θ, extracted core (%)
     - 2.124
     - 2.132
     - 2.110
   * - model_theta (% of the core's θ)
     - 0.44
     - 0.38
     - 0.53

The figures are from the model bench of the CI run of commit f753281.
The difference that remains is the model's step error, because the model matches the
difference of the steps over its own mean step.

Layout
------

The coder is delivered as one macro, dm_coder, with a LEF abstract written by Magic. It holds
the drawn integrator core, comparator and clock generator, the logic as routed by the flow, the
logic's output buffers and the power-down switches, inside VSS and VDD rings.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Size
     - 1,073.445 x 748.370 um (0.803 mm2), LEF CLASS BLOCK
   * - Signal pins
     - 15, on Metal4 at the bottom edge
   * - Supply pins
     - VDD and VSS on TopMetal2, on the rings
   * - DRC, LVS
     - 0 errors, 1,137 devices and 17 ports match
   * - Power-down current, CLK running
     - 43.9 nA at tt, 1,081 nA at ff_hot (open, at most 1,000)

These are from the macro's configuration in the CI run of commit bfd74a9, on the flat extraction.

.. image:: macro_layout.png

The integrator core (OTA, common-mode feedback, switches, parcel array and C_I) is drawn by
layout/integrator.py. The parcel array is 12 columns of 13 units with each side's centroid on
the middle line, inside a ring of dummies, and the OTA's input pair and sinks are placed ABBA.
Its MOS rows carry substrate and well ties so that every part of an active lies within the kit's
20 um latch-up distance of a tie (LU.a, LU.b), as measured once on the GDS of commit 256e947
(doc/failures.rst, Integrator layout). The comparator's sampling squares form a cross quad with
dummies, its preamplifier pair and loads are placed ABBA, and its StrongARM, latch and routing
are mirrored about its axis. The clock generator's phases are mirrored about a shared row and
its delay elements' resistors and capacitors stand side by side.

.. image:: integrator_layout.png

Open items
----------

signoff/pending lists what is not met yet with its reason:

- The clock generator misses its gap and lead rows at four of the crossings where the passives
  move against the transistors (doc/crossings.txt). Three recorded attempts to mend it are in
  doc/failures.rst.
- `.ci/run` took 582 CPU-minutes in the CI run of commit bfd74a9, against the 180 that two cores
  need within CI's 120 minutes (README, Simulation cost).
- signoff starts its runs in the locked limits file's row order, so the longest runs cannot be
  started first.
- The power-down current at ff_hot is 1,089 nA against the project's 1 uA. Three recorded
  attempts are in doc/failures.rst (Power-down current).
- OVL is high for one clock on the sine bench at half the slope limit, where the row expects
  it low throughout (doc/failures.rst, Coincidence output on the sine bench).
- The CI runs of commits 3a9b787 and bad999b ended SIGNOFF FAIL because whole-coder transients
  stopped with 'Timestep too small' at rising CLK edges. With a largest step of 20 ns instead of
  50, none of 280 seeded step decks stopped where 6 had, and every whole-coder transient of the
  CI run of commit 976ad65 reached its end. Why the shorter step helps is not known, so a stop
  is still possible at a rate that those runs could not show (doc/failures.rst, Numerical stops
  at rising CLK edges).

Outside CI, `make gates-step` (doc/gates_step_tt.txt) ran the routed gates at transistor level in
the whole coder's step bench at tt and gave the RTL's step, 2.064 mV and θ 2.109%, on the circuits
before C_I's trim, the quieter comparator and the new clock generator. It has not been run on the
present circuits.
`make overload CORNER=tt` (doc/overload_tt.txt) and `make crossings-linearity`
(doc/crossings_linearity.txt) are recorded there too. `make overload` has not been run since OVL
was added. On an input whose slope grows from zero to σfs in 100 clocks, OVL first rises at
0.585 σfs (`make onset CORNER=tt`, doc/onset_tt.txt, commit d59e41d). At ss_cold_rcfast, where the clock generator's gap is shortest (13.1 ns), the whole
coder steps 2.015 mV with θ 2.154% and its idle run makes none of 238 decisions wrong
(`make crossings-coder`, doc/crossings_coder.txt, commit 390c922).
