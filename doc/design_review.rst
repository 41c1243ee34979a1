Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements
and the plan. They worked cases through it by hand and with small loop models, and ran no circuit
simulation. A second review of the plan added cases S1 to S3, and a review of the first circuit, which ran
it block by block and whole, added R1 to R8. A review of the built specification added R9 to
R16, all taken up below. Every finding below changed the design, and the last
column says which test or run covers it and which part is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - OTA offset at the virtual ground adds charge of one sign to every transfer, about 0.6% of
       θ per mV. With small devices σ_Vos is near 1 mV and the worst of 30 samples lands near
       0.6% or 3.4%.
     - blocks theta_mismatch
     - The -2 parcel's top- and bottom-plate switches are gated by SEL_M2, and the OTA's input
       pair, sinks and loads are 100 um2 or more each, for σ_Vos ≤ 0.4 mV.
     - theta_mismatch (30 samples of the step bench at tt), met from 1.69 to 2.24% in the CI
       run of commit bf5ba09; step and theta at every corner, met. The OTA bench gives σ_Vos =
       0.31 mV over 30 samples at tt (a run outside CI). Covered now.
   * - D2
     - A differential short at reset leaves the virtual grounds at VCM, 180 mV beyond the PMOS
       pair's headroom at ss_cold, and they recover at about 1% a clock.
     - blocks startup
     - INT_RST ties both virtual grounds to VCMI, ties both outputs to VCM and presets the
       CMFB (R3). The VCMI switches open first, because the other switches are released
       through two delay cells.
     - startup row of the idle bench, whose figure includes the virtual-ground common mode:
       12, 13 and 0 clocks at tt, ss_cold and ff_hot in the CI run of commit bf5ba09. Covered
       now.
   * - D3
     - Comparator noise was under-budgeted six times. At 150 uV rms about 4 of every 49 idle
       decisions flip.
     - costs margin
     - The comparator is held to 80 uV rms with about 2 pF sampling capacitors a side. Since R11
       it has two 70 um squares a side (14.7 pF) and an 18 uA preamplifier with a 96 um2 pair.
     - idle_noise at every corner: the model bench estimates the comparator from .noise of the
       preamplifier and kT/C of the sampling capacitors read from the netlist, 32.3, 28.8 and
       36.8 uV at tt, ss_cold and ff_hot. It puts 4.3e-10, 3.8e-10 and 5.2e-10 V2 in band
       (doc/noise_budget.txt, commit 0a4b8fd), level with the parcels' kT/C, and idle_noise is
       met with 79.5, 80.2 and 78.5 dB (`make noise-budget` on commit 0a4b8fd). The model's
       test of in-band noise against comparator noise derives 1.37e-5 V2 for each volt rms and
       matches the 2.1e-9 and 1.1e-9 V2 of this case within 10%. The planted fault
       comparator_sampling_small (a dropped zero in the sampling squares) read 67.6 to 69.4 dB
       in the faults check of the CI run of commit f753281. The StrongARM's own noise is not
       simulated. Covered now.
   * - D4
     - Idle tones and 1/f noise were under-counted in the noise budget.
     - costs margin
     - Tones carried at 1.0e-9 V2 for any θ from 1 to 3%, one switching scheme in every line.
     - The model's tests find the tone lines l = 1 to 5, N, 2N and 3N within one FFT bin of
       ``|Q[l(1-θ)/2]| fs`` at θ just above 1/49 and at 2.86%, with powers within 20% of
       2σ²/(π²l²), and the in-band sum within 10% of 5.2e-10 and 1.0e-9 V2. With the noise
       sources on, the idle pattern is scrambled and the tones no longer add on top: at θ =
       2.86% the whole model gives the same 2.3e-9 V2 as at 1/49 on the budget's parameters.
       The model carries 1/f noise both through the parcels and directly at the output in
       PH1, 12.2 K in band against the 9.6 K of the budget. idle_noise is met at every corner
       (see D3). Covered now.
   * - D5
     - Counting ones over 240 clocks resolves θ only in steps of 0.83%.
     - false figure
     - θ is taken as (n - 1)/(last - first) over the double ones at BIT, over 300 clocks.
     - The idle bench and the known-answer tests of its measurement (tests/test_measure.py).
   * - D6
     - Phase margin benched in PH2 alone misses PH1, where the load falls and β rises.
     - costs margin
     - The ota bench runs both phase configurations and prints the smaller margin.
     - ota_pm and ota_cm_pm at every corner, both met (77 and 91 degrees at the worst corner).
   * - D7
     - Output headroom is worst hot. At 85 C and 1.14 V the output stacks needed more than the
       0.345 V available.
     - blocks step_linearity at a crossing
     - Output stacks are sized for 2 Vdsat ≤ 0.30 V at 85 C and 1.14 V.
     - ota_dc_gain at every corner, met (86 dB at ff_hot), and step_linearity at every corner,
       met (0.044% at worst). `make crossings` (doc/crossings.txt) kept 77.4 dB at ss and
       78.3 dB at ff with 85 C and 1.14 V, and the step within 1.992 to 2.008 mV.
       `make crossings-linearity` (doc/crossings_linearity.txt, circuits of commit adec5a6)
       gave step_linearity 0.058% at ss and 0.055% at ff with 85 C and 1.14 V. Covered now.
   * - D8
     - Inputs beyond the swing wind up the virtual grounds, so y stays clipped for 86 clocks.
     - costs margin
     - The input range is stated as ±0.45 V differential, and R12 bounds it by slope overload
       above 725 Hz.
     - `make overload CORNER=tt` (doc/overload_tt.txt, schematics of commit adec5a6): y
       followed the input to 0.602 V differential, the loop tracked again from the first clock
       after the input came back within ±0.45 V, and all 1,379 decisions agreed with the
       preamplifier. At tt the slope of 1.5 V/ms stays under σfs = 2.0 V/ms and the OTA still
       swings 0.6 V, so nothing winds up. The run takes about 110 CPU-minutes and was not made
       at ss_cold or ff_hot. Covered at tt only.
   * - S1
     - One IBIAS pin fed the OTA and the comparator, so each got half of the bench current in
       the coder and all of it on its block bench.
     - block figures at the wrong bias
     - dm_coder has IBIAS_OTA and IBIAS_CMP, each taking 5 uA from the bench. Every block and
       whole-circuit bench uses these values, and the step and linearity benches run the whole
       coder with TEST_EN high, so the OTA sees its coder bias and its real comparator load.
     - Every bench's shared rig (benches/coder_rig.inc).
   * - S2
     - Four clocks of reset after release cannot set the common modes when the clock starts only
       at release. Each output must move 60 pF by up to 0.6 V, about 3.6 us at 10 uA a side.
     - blocks startup
     - INT_RST is held for 12 clocks after RST_N rises, not the four of the first plan. Every
       whole-circuit bench keeps the clock stopped through reset and starts it 100 ns after
       release.
     - startup row of the idle bench at every corner, and the reset_clocks row, which counts
       the clocks of INT_RST on the whole coder in the idle bench. Both met at all three
       corners in the CI run of commit bf5ba09: 12 clocks of INT_RST and start-up within 13
       clocks. Covered now.
   * - S3
     - Step size and step linearity are bound to the extracted netlist, but only one row was
       planned on the extracted core, so an extracted linearity miss would pass unseen.
     - missed row
     - The configuration of the drawn core must run the step, step_linearity and the model's step
       comparison on the extracted integrator at every corner, and fail where the extraction is
       absent.
     - signoff/integrator.toml runs the step row on the extracted core alone at every corner
       (2.052 to 2.081 mV in `signoff run signoff/integrator.toml` on commit 998daac). In
       signoff/coder.toml the integrator has its layout key, so step, step_linearity and every
       other coder bench simulate its extracted netlist at every corner, and both configurations
       fail when that netlist is missing. The model's step comparison waits for the model.
       Covered now, except that comparison.
   * - R1
     - Kit flip-flops at transistor level stalled ngspice ('Timestep too small') and made the
       step deck cost 16.6 CPU-s a clock at tt.
     - blocks every whole-coder row
     - The logic is rtl/dm_ctrl.sv, run in every whole-coder deck by ngspice's d_cosim with
       Icarus, each output through a kit buffer at transistor level.
     - Every whole-coder transient of CI reaching its end at every corner and in every mismatch
       sample, as in the CI run of commit bf5ba09. The CI runs of commits 3a9b787 and bad999b
       stopped at rising CLK edges with a 50 ns largest step; with 20 ns every transient of
       the CI run of commit 976ad65 reached its end (doc/failures.rst, Numerical stops at
       rising CLK edges). Covered now.
   * - R2
     - A time step that jumps the StrongARM's reset edge flips the SR latch, so a closed-loop
       run decides wrong while it looks healthy. Open-loop step benches can't show it.
     - false figures in every closed-loop row
     - Tolerances are set on closed-loop runs, never on the step bench: gear, reltol = 3e-4
       and trtol = 1, which ngspice sets anyway once XSPICE is present.
     - The rows idle_decisions, ramp_decisions and sine_decisions count the decisions that
       disagree with the preamplifier's sign at the strobe, zero at every corner. The first
       strobe after reset is a tie by construction (y and the input both at zero) and is not
       judged. All zero in the CI run of commit bf5ba09. Covered now.
   * - R3
     - The output common mode was not held during reset. C_I left reset 0.35 V off and the
       virtual grounds took about 240 clocks to recover.
     - blocks startup
     - INT_RST also ties the outputs to VCM through wide transmission gates and holds the
       CMFB's control node at its reference, and the OTA has a reset input for that.
     - startup row at every corner, with the clock starting at release. Covered now.
   * - R4
     - The RTL's asynchronous reset never fired in d_cosim with RST_N low from power-up and
       the clock stopped, so INT_RST sat at 0 V through reset.
     - blocks startup, false logic rows
     - The registers take their reset from an always_comb copy of RST_N, whose first
       evaluation at time zero is an edge that they see.
     - The Icarus reset test (logic_reset_unknowns), and the reset_clocks figure of the idle
       bench, which fails if INT_RST is not high throughout reset. Covered now.
   * - R5
     - An adc bridge with an unknown band counts a slow clock edge twice.
     - blocks reset_clocks
     - in_low = in_high = vdd/2 from the corner, out_high = vdd.
     - A 20 ns clock edge case in the Icarus reset test, and the reset_clocks row on the whole
       coder. Covered now.
   * - R6
     - The CPU budget left out runs, and the whole coder costs more than the 3 CPU-s a clock
       that was planned.
     - CI over 30 minutes
     - Each bench is as short as its figure allows. The cost a clock and CI's wall time are
       given in the README.
     - README, Simulation cost: 5.3 to 5.8 CPU-s a clock closed loop with the extracted core,
       and 45 minutes and 252 CPU-minutes for the CI run of commit f753281 on 8 cores. Still
       over the budget, so still open (R9).
   * - R7
     - The drawn core's LVS would meet the OTA's estimated wire loads.
     - blocks the core's LVS
     - The OTA is bare, and the ota bench puts spice/ota_wiring.spice beside it, on the
       OTA's outputs and its loaded inner nodes, which the bare OTA brings out as ports.
     - The core's LVS in signoff/integrator.toml, a match of 341 devices and 17 ports on commit
       998daac; the ota bench's figures were unchanged by the split at tt. Covered now.
   * - R8
     - The flow's slack would leave the CMP to SEL_M2 path untimed.
     - false flow rows
     - PH2 is a clock with CLK's period, so the SEL_M2 latch is timed, hold included. CMP and
       TEST_BIT arrive 8 ns after CLK's fall and SEL_M2 is due at PH2's rise 12 ns after it,
       with a buf_2 input as its load, which leaves the logic 4 ns. The flow script asks every
       endpoint for its constraint and fails on one that has none.
     - flow_slack_slow and flow_slack_fast, met with 0.422 and 0.143 ns (both hold checks)
       and 0 routing violations (`signoff sim signoff/coder.toml flow` on commit 89d10bd).
       SEL_M2 is valid 2.83 ns (slow) and 3.48 ns (fast) ahead of PH2. `make gates-step`
       (doc/gates_step_tt.txt) ran the routed gates at transistor level in the whole coder's
       step bench at tt and gave the RTL's step, 2.064 mV and θ 2.109%. In the simulation view
       the path takes 1.8 ns at tt. Covered now.
   * - R9
     - CI did not fit the rated two cores: 333 CPU-minutes, about 167 minutes on 2 cores against
       CI's 120, and time-outs of only twice a run's CPU time.
     - blocks every landing on a 2-core machine
     - The open-loop step and linearity decks run without the comparator's strobe, loaded by its
       subtractor (benches/comparator_load.inc, kept in step with the comparator by
       tests/test_benches.py). The benches are shorter (step four steps, idle 250 clocks), the
       clock generator makes 14% fewer time points, each time-out is at least four times its
       run's CPU time, and signoff gets `-j $(nproc)`. The tolerances are unchanged.
     - `.ci/run` on a clean clone of commit f753281 under `/usr/bin/time -v`: 252 CPU-minutes,
       45 minutes on 8 cores, every decision count zero. Still over 180, so cpu_budget stays
       open in signoff/pending with three recorded attempts (doc/failures.rst, Simulation cost).
       signoff starts its runs in the locked file's row order, so the longest cannot be put
       first (run_order, a tool item).
   * - R10
     - The extracted step sat at the top of its window, 2.051 to 2.080 mV, because the
       extraction adds about 0.37 fF between the plates of each 2.5 um parcel unit.
     - costs margin
     - C_I's trim squares (XCIP8, XCIN8) are 42.4 um instead of 21.8 um. The drawn C_I still
       comes from the schematic's list.
     - step rows of both configurations: 1.9989, 1.9865 and 2.0139 mV at tt, ss_cold and ff_hot
       in the whole coder with θ at 2.11 to 2.12%, and the same to 0.1 uV on the core alone
       (working tree of commit 607011d). Covered now.
   * - R11
     - Idle noise was judged on one mismatch draw, 0.7 dB over the stretch row at ff_hot. Over
       mismatch θ spreads from 1.68 to 2.59%, and for part of that range an idle line can fall
       in the band.
     - costs margin on the main figure
     - The model bench runs 30 seeded draws of unit mismatch and OTA offset inside the model at
       each corner, and prints the worst idle noise and the worst in-band idle line. The OTA's
       offset σ comes from the kit's mismatch parameters and the OTA deck's operating point.
     - Project rows idle_noise_margin and idle_noise_draws (at least 78 dB), met with 79.6,
       80.2 and 78.6 dB on seed 1 and 79.2, 80.0 and 78.4 dB for the worst draw at tt, ss_cold
       and ff_hot, and 82.8 dB for the worst line (the CI run of commit f753281). The comparator's noise came down from
       63 to 84 uV to 29 to 37 uV with larger sampling capacitors and a quieter preamplifier
       (doc/failures.rst, Comparator). The model's tests check the offset's θ shift, the
       worst-draw choice in both orders and the line reading, and the bench's tests the offset
       σ from given areas and the kit's card. Covered now.
   * - R12
     - The datasheet's input range of ±0.45 V at every frequency ignored slope overload.
     - false figure
     - The datasheet gives the range as the overload curve, with a plot of the largest sine
       against frequency from the model.
     - Datasheet, Input range, and `make overload-curve`. The model's tests check the largest
       sine against σ fs/(2πf) at 1.6 and 3.4 kHz and the swing at 300 Hz.
   * - R13
     - The power-down current can't be seen through the logic's co-simulated view, whose bridges
       and RTL draw nothing from VDD, and the kit's flip-flops held in reset draw about 19 nA
       each at tt with CLK running.
     - false figure
     - A kit clock gate (sg13g2_lgcp_1) in the clock generator stops the clock of the clock
       generator and the logic after a whole pulse, and the phases are held off. The bias pins
       are held at VSS, the comparator's and the OTA's mirror lines are switched off, and the
       integrator's outputs are held at VSS. The power-down bench runs the flow's routed gates
       at transistor level, static in power-down, with CLK running at the pin.
     - Rows powerdown_current (41.0 nA at tt, at most 100), powerdown_current_hot (1,089 nA at
       ff_hot, at most 1,000, open in signoff/pending with three recorded attempts) and
       powerdown_held, from `signoff sim signoff/coder.toml powerdown` on merge commit 390c922.
       The planted fault comparator_powerdown_mirror wires the comparator's power-down switch
       to VSS and must fail powerdown_current. The wake bench enters power-down in PH1 while
       coding a sine and leaves it: wake_reset_clocks 12, wake_clocks at most 20, every decision
       before and after right. The clock generator bench enters in PH1, in the gap and in PH2
       (clock_powerdown_phases, clock_phase_min), and the logic's testbench in each of them.
   * - R14
     - The macro's LVS would meet the top's estimated wire loads and the d_cosim card, the logic's
       gate view holds output buffers that the routed GDS lacks, and a clocked transient of the
       flat extracted macro would stall on its kit flip-flops as in R1.
     - blocks the macro's LVS and its row
     - spice/dm_coder.spice is a bare top. The wire loads and the co-simulation model are in the
       wrapper dm_coder_wired (benches/coder_wiring.inc) that every whole-coder bench places,
       with the lines between the blocks brought out of dm_analog as ports. layout/coder.py
       draws the logic's four output buffers beside its routed GDS, and the macro's LVS reads
       the flow's gates exactly as routed with those buffers and no SPEF capacitors. The
       macro's row is its power-down current with CLK running at the pin, which needs no
       clocked transient of the gates.
     - signoff/macro.toml: DRC, LVS, the LEF check and the power-down current of the flat
       extracted macro. In the CI run of commit bfd74a9 DRC was clean, LVS matched 1,137
       devices and 17 ports, and the current was 43.9 nA at tt and 1,081 nA at ff_hot (open in
       signoff/pending). The planted fault macro_logic_outputs_swapped swaps two of the logic's
       output lines at the top and must fail LVS.
   * - R15
     - The coincidence output would be high through power-down and after every reset, because
       BIT is held low in power-down and the comparator repeats one decision through the 12
       reset clocks.
     - false output
     - The bit history is cleared by the asynchronous reset (RST_N low or PD high) and held
       clear while INT_RST is high, so OVL can rise only on the fourth bit after the release.
     - The logic's testbenches (tb/dm_ctrl_modes_tb.sv and the random bench with the clock gate
       modelled): runs of three, four and five equal bits, the idle pattern, power-down entered
       in PH1, in the gaps and in PH2, and RST_N and PD releases, all in logic_failures. The
       planted fault logic_ovl_reset stops holding the history clear through INT_RST and must
       fail logic_failures. The wake bench's outputs row (wake_outputs) reads BIT and OVL low
       in power-down, and sine_ovl counts the clocks with OVL high on the sine bench: one clock
       at the sine's steepest fall, a listed miss in signoff/pending.
   * - R16
     - The model's θ was 1.87, 1.88 and 1.85% where the extracted core gives 2.11%, because its
       steps left out the charge each transfer adds beyond the parcels.
     - costs the model's fidelity
     - The model bench takes that charge from the corner's step run, as one charge of one sign
       on both bits, so the mean step stays the parcels'.
     - Project row model_theta (at most 5%), met with 0.44, 0.38 and 0.53% at tt, ss_cold and
       ff_hot in the CI run of commit f753281. The model's tests plant a charge and check θ, the round trip from given
       steps and the sign.
