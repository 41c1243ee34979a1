Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

OTA
---

- A plain folded cascode reached only about 57 dB. The lv NMOS has an intrinsic gain near 30 and
  an Early voltage of 2 to 4 V at 0.2 V, even at L = 20 um. The NMOS cascodes are now
  gain-boosted.
- The NMOS bias mirrors ran 20% high (6.0 uA for 5 uA) from drain-voltage mismatch. The IBIAS
  diode is now stacked on a cascode replica and the mirrors are cascoded.
- The PMOS cascode bias diode was too narrow, so the loads had 0.44 V of Vsd and the cascodes sat
  at the edge of saturation. It was widened from 1/6 to 4/6 um.
- The booster input device sat at the triode edge (Vsd 0.11 V). Tying its bulk to VDD gives it
  about 0.2 V.
- σ_Vos was 0.394 mV with a 100/2 um input pair, because the sinks' gm was 1.3 times the input
  gm. A 200/1 um pair (gm/Id about 22) brings it to 0.312 mV over 30 samples.
- Phase margin was 56 to 64 degrees with only the integrator load. Two antiparallel 0.8 pF MIM
  capacitors across the outputs raise it to 76 to 81 degrees.
- The first bench read power before its common-mode search and showed 35 uW at ss_cold with the
  sinks starved. It now reads power after the search.
- About 0.1 nA of gate leakage from the large sinks is the main DC current on the CMFB node, so the
  bench's DC path to that node must stay at or below about 100 MOhm.

Integrator reset
----------------

- During reset the output common mode climbed from 0.3 to 0.95 V at tt, because the
  switched-capacitor CMFB gets no clock while RST_N is low and is far slower than the OTA's
  slewing into 120 pF. C_I left reset 0.35 V off and the virtual grounds took about 240 clocks to
  return to VCMI. INT_RST now also ties both outputs to VCM and holds the CMFB's control node at
  its reference, released after the VCMI switches through two delay cells.
- The first output ties (2/4 um) were too weak at ss_cold. The OTA's sinks, held at their
  reference, do not exactly balance its loads, and about 1 uA flowed through two mid-supply gates.
  The outputs sat 14 mV above VCM and start-up took 36 clocks. Ties of 20/40 um keep them within
  1 mV, and start-up takes 13 clocks.
- At release the CMFB's control node moves from its reference to the OTA's own balance point,
  about 1.3 mV at tt and 2.4 mV at ss_cold, which shows as a common-mode kick of up to 23 mV at
  the outputs. The CMFB halves it every clock, so it is gone within two clocks.

Comparator
----------

- The first preamplifier (20/1 um pair, 0.5 pF load) had 51 uV of noise. A larger pair, long NMOS
  loads, more positive feedback and a larger load capacitor bring it to 25 uV at tt.
- The preamplifier is slower than a clock, so it carried the previous decision into the next one.
  Its outputs are now shorted in PH2.
- A 90 um2 input pair took 32% of the subtractor's charge (top-plate share 0.68) and pushed kT/C to
  78 uV. A 32 um2 pair keeps the share near 0.84.
- With 2.0 pF a side the total noise estimate was 85 uV at ff_hot. The sampling capacitors are now
  2.4 pF a side with a 1.6 pF load across the preamplifier.
- A .noise run with PH2E low left the floating top plates near 0.8 V at the operating point. The
  noise deck holds them with PH2E high and removes the reset switches' noise in quadrature.
- Summing .noise to 10 GHz picked up the model's induced gate noise, which keeps rising with
  frequency. The sum now stops at 100 MHz, about 500 times the preamplifier's pole.
- The 150 fF integration capacitors that lower the StrongARM's noise slowed the ss_cold decision
  from 1.3 to 4.6 ns, still within the 12 ns budget.
- With 2.4 pF a side the comparator's estimate was 84 uV at ff_hot, about half of it kT/C, and
  idle noise 76.7 dB there. Two 75 um squares a side with the switches four times wider gave 4
  wrong decisions at ss_cold. Both halves of a TG are near threshold at mid-rail at 1.14 V and
  -20 C (28 kOhm for the old 1/2 um TG), so the bottom plates settled with a time constant near
  100 ns and the sampled input kept up to 6 mV of the previous level. The TGs are now 16/32 um
  (1.6 kOhm there) and the capacitors two 70 um squares a side (14.7 pF), which leaves at most
  39 uV at ss_cold. The old circuit left up to 2.4 mV there, ahead of the 1 mV decision 7, and
  passed only because the error had that decision's sign.
- A TG of single 12 and 24 um fingers conducted less at mid-rail at ss_cold than one of 8 and
  16 um (8.3 against 1.9 kOhm at 0.65 V), so its capacitors settled slower. The TGs now use
  fingers of 2 and 4 um.
- The comparator bench's operating point came only from ngspice's transient fallback at ss_cold.
  At t = 0 every switch was open, so both plates floated, and the StrongARM was evaluating a tie.
  The bench now starts at the end of a PH2 with PHC low, and an NMOS holds both copies' CMP low
  for 10 ns. With a 1 um preset NMOS the operating point still took gmin stepping at ss_cold. At
  2 um it converges directly at the three corners.

Clock generator and logic
-------------------------

- A plain RC delay sensed at vdd/2 follows rppd ±10% times cmim ±10%, +21% at ss_cold and -19% at
  ff_hot, which is too wide for a 15 to 25 ns gap. The delay stage now senses its RC node near the
  NMOS threshold, which moves against the RC corners, and the gap element spreads +1% and +2%
  from typical.
- With a weak sense pull-up (PMOS 0.3/1 um) the 4 ns early-phase element ran 18% slow at ss_cold,
  because the sense edge itself slowed. The stage was scaled up to a 1.8/1 um PMOS and a 12 um
  NMOS, now +7%.
- Scaling the sense NMOS further, to 24 um, overcompensated. Its gate capacitance joins the timing
  capacitor and ff_hot came out 6% slow.
- At the crossings (doc/crossings.txt) the non-overlap gap came out at 13.1 ns with slow
  transistors, fast passives, 1.14 V and -20 C, and at 31.6 ns with fast transistors, slow
  passives, 1.26 V and 85 C. The delay element's sense stage cancels the correlated RC and
  transistor corners, but when they move apart the two errors add. Four recorded attempts to
  mend it all missed, so the case stays in signoff/pending and the committed clock generator is
  still the threshold-sensed one:

  - The RC window cannot work alone. rppd and cmim at ±10% each move RC from 0.81 to 1.21 of
    nominal, and the rows need a short gap of at least 15 ns with gap plus early lead at most
    25 ns and the lead at least 3 ns. That asks for a lead below 2.2 ns at nominal RC, while a
    lead of 3 ns at fast RC needs 3.7 ns nominal. So the gap was timed against the clock: each
    side charged 3.0 pF over the other phase from a small PMOS, a matched PMOS charged 100 fF from
    the start of the gap, and an auto-zeroed inverter fired when the small capacitor reached the
    held voltage. The gap is then the phase length times the capacitor ratio. The early lead kept
    an RC delay, sensed near vdd/2.
  - Attempt 1 (0.3/4 um sources) did not reach an operating point at ss_cold and ss_cold_rcfast.
    The node between the powered-down inverter's NMOS and its footer floated. A 0.15/10 um
    keeper cured it. The same attempt gave a 25.36 ns gap at ss with 85 C and 1.14 V, because the
    source's channel charge, about 6 fC, pulled the 100 fF ramp some 60 mV below ground when it
    turned on.
  - Attempt 2 (0.15/2 um sources and the keeper) held the gap at 16.7 to 24.6 ns at all eight
    corners, but the early lead reached 5.05 ns at ss_cold.
  - Attempt 3 (the early delay's output buffer dropped, the large capacitor 44.5 um square) held
    the gap at 16.40 to 24.32 ns at all eight corners and the lead at 3.18 to 5.06 ns, over
    the 5 ns limit at the locked ss_cold corner, which the committed circuit meets with 4.33 ns.
    It also drew about 1.8 times the clock generator's power.
  - Commands: `signoff sim benches/stress.toml clockgen --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low,ss_cold_high,ff_hot_rcslow,ss_cold_rcfast --samples 0`
    on each attempt. The whole-coder step bench on attempt 3 ended at tt, ss_cold and ff_hot
    with the step within 0.001 mV of the committed circuit, and an idle run at tt gave 0 wrong
    decisions of 288 and start-up in 12 clocks.
  - The lead is still a plain RC delay in that design, spreading 1.88 ns against a 2 ns window.
  - Attempt 4 (commit 30c8f7b, reverted in 871d776) timed both the gap and the lead by a capacitor
    ratio in one element. While the element's HOLD input is high, a unit PMOS (0.15/4 um) charges a
    1 pF reference capacitor from zero and an inverter is auto-zeroed, with a 10 fF coupling
    capacitor's plate on the reference. When HOLD falls, the plate moves to a ramp capacitor charged
    from zero by 2 units (gap, 60 fF) or 8 units (lead, 23 fF), and the inverter fires when the ramp
    reaches the held voltage. Both ramps cover the same voltage range on matched sources, and the
    coupling capacitor's charge cancels, so the delay is the length of the HOLD pulse (the other
    phase for the gap, the early phase for the lead) times the capacitor ratio over the unit count.
  - It met the rows at ff_hot_rcslow, the worst crossing of the committed circuit, but missed them
    at the three cold corners and on the lead at tt:

    .. list-table::
       :header-rows: 1

       * - Corner
         - Gap min (ns)
         - Gap max (ns)
         - Lead min (ns)
         - Lead max (ns)
       * - tt
         - 17.68
         - 24.18
         - 4.69
         - 5.26
       * - ss_cold
         - 19.49
         - 27.88
         - 5.67
         - 6.54
       * - ff_hot
         - 16.40
         - 21.25
         - 3.90
         - 4.08
       * - ss_hot_low
         - 18.76
         - 24.29
         - 4.57
         - 4.70
       * - ff_hot_low
         - 16.66
         - 21.68
         - 4.05
         - 4.25
       * - ss_cold_high
         - 20.01
         - 31.77
         - 6.35
         - 8.30
       * - ff_hot_rcslow
         - 16.24
         - 20.65
         - 3.59
         - 3.72
       * - ss_cold_rcfast
         - 23.48
         - 42.39
         - 8.90
         - 12.74

  - The figures come from `signoff sim signoff/coder.toml clockgen --corner tt,ss_cold,ff_hot
    --samples 0` and `signoff sim benches/stress.toml clockgen --corner
    ss_hot_low,ff_hot_low,ss_cold_high,ff_hot_rcslow,ss_cold_rcfast --samples 0` on commit 30c8f7b,
    with the power-down intervals of the bench included.
  - The cause is the NMOS switch from the ramp to the plate. With 1.14 V at -20 C it passes little
    more than 0.6 V. In a copy of the ss_cold_rcfast run the held voltage was 0.61 V, and the plate
    stopped near 0.60 V while the ramp went on to 1.12 V, so the inverter fired on subthreshold
    leakage. The clock generator also drew 14.49 uW at tt against 5.95 uW. A next attempt would need
    transmission gates to the plate or a held voltage below about 0.35 V, and a comparator that
    draws less while it is auto-zeroed.
- The whole-coder transients spent most of their time points in the clock generator's edges.
  Each gate that switched after the one before it added its own burst of time points, and the
  delay elements reset only after the phase outputs had settled, so each half clock held about
  20 transitions one after another. Every output is now one gate (NAND, NOR, a21oi or o21ai)
  and one driver away from the clock or from a delay element, so the outputs of an edge switch
  together. The delay element drives its rppd from a logic output with no series switch, whose
  small node took about 25 time points at each reset. A small NMOS clears the sense node as a
  phase starts, so the reset falls within the phase edges. The late element starts from an
  inverter beside PHxE's driver, which gives both phases the same lead. The rows hold at tt,
  ss_cold and ff_hot, and no crossing figure got worse (commit 9e96ab9) (gap 13.12 ns at ss_cold_rcfast, 31.20 ns at
  ff_hot_rcslow, 25.92 ns at ss_hot_low, lead 5.23 ns at ff_hot_rcslow).

  .. list-table::
     :header-rows: 1

     * - At tt
       - Before
       - After
     * - Accepted time points a clock
       - 561
       - 487
     * - Rejected time points a clock
       - 219
       - 188
     * - Newton iterations a clock
       - 2,919
       - 2,514
     * - Step testbench, time points (accepted and rejected)
       - 22,876
       - 18,778
     * - Step testbench, CPU
       - 110 s
       - 92 s

  The first three come from benches/clockgen.spice with a largest step of 50 ns, as in the
  coder benches, taken as the difference between runs of 6.1 and 12 us. The two step runs
  shared the machine at the same time. The step and θ moved by less than 0.001 mV and 0.01
  points. The step testbench also ran to its end at ss_cold and ff_hot, and an idle run at tt
  gave 0 wrong decisions of 238 and start-up in 12 clocks, at 1,470 CPU-s.
- We aimed at half the time points and reached 14% fewer. Ideal pulse sources driving the same
  kit output drivers and loads, with the same edge times, already cost about 420 accepted and
  rejected points a clock, against 780 before and 675 now. Each of the six edge times of a clock costs about
  40 points on the 200 fF loads alone. Three outputs switching together cost what one costs,
  while one inverter of skew between two outputs cost about 30% more. A larger cut needs fewer
  edge times, which the phase timing does not allow, or cheaper loads.
- A latch after the sense stage made the timed edge fast, but its regenerative flip took about
  20 time points and added rejected ones, so the sense stage drives two plain inverters. An
  earlier version that started the gap from the pre-driver instead of PHxB saved about as many
  points, but a phase could then start before the other phase's complement output was high.
- The clock generator bench reached its operating point at ss_cold only through ngspice's
  transient fallback, after gmin and source stepping failed, because the powered non-overlap
  loop has more than one state with CLK low. The bench now ramps its supply from zero in 100 ns,
  so the operating point is the unpowered circuit and the loop settles into PH2 before the first
  edge. The operating point then converges directly at tt, ss_cold and ff_hot with the same
  figures to 0.01 ns (commit f753281).
- The first power-down version gated the PH2 clock with a second kit clock gate on the inverted CLK.
  With CLK running at the pin it drew 58.7 nA at tt in power-down (clock generator bench), because
  that inverter and the clock inverters inside both gates toggle every clock. PH2 is now armed by a
  GCLK pulse in the clock high before it and disarmed by a rising CLK without one, so only the one
  clock gate toggles in power-down. The clock generator then draws 25.4 nA at tt, 12.1 nA at ss_cold
  and 384 nA at ff_hot (commit d1a0993). At ff_hot 270 nA of it is leakage, from a copy of the
  power-down interval with CLK held low.
- Two numerical stops followed at PD edges with the coder's 50 ns largest step. With CLK on pin B of
  XCK2 the PMOS stack node floated near mid-rail in power-down, and the clock gate's own latch node
  does the same while CLK is high. CLK now sits on pin A, and the bench carries the top's 20 fF of
  pin wiring on CLK and PD, as the coder does. All eight corners then run to the end (commit
  23f99a9). The rows hold at tt, ss_cold and ff_hot, pd_phase_high is 0 everywhere, and the shortest
  phase pulse is 469.75 to 470.22 ns at the locked corners and 462.26 to 475.00 ns at the crossings.
  The crossing figures that miss are 13.12, 31.22, 25.98 and 5.22 ns, against 13.12, 31.20, 25.92
  and 5.23 ns before, now with the entry and exit clocks included.
- At tt the power-down change costs about 4% in time points: 508 accepted and 197 rejected a clock
  against 487 and 188, and 2,642 Newton iterations against 2,514 (benches/clockgen.spice with PD
  held low and a largest step of 50 ns, as the difference between runs of 6.1 and 12 us, on commits
  b1071f2 and 23f99a9).
- In the dm_logic testbench the second reset started before the last BIT sample and gave one bit
  error. It is now released 500 ns after that clock edge.
- A failed meas keeps its old value, which could hide an error or count an edge twice. Each
  measured vector is now set to a failing value before its meas runs.
- The synchronous reset counter took 308 transistors, half of the coder's, so it was replaced by a
  four-bit ripple counter whose clock is gated by the count-of-12 decode. In the whole coder at
  tt (step bench of CI on commit 5c62333) INT_RST then fell after 8 clock edges instead of 12,
  while the kit-cell dm_logic bench counted 12. The decode was not glitch-free at the 7-to-8
  carry. The fix is the logic as RTL (rtl/dm_ctrl.sv) with a synchronous counter and INT_RST
  taken from a flip-flop, so no decode reaches it.

Power-down current
------------------

The power-down rows are judged on benches/powerdown.spice, with PD high from power-up, CLK
running at the pin and the logic as the flow's routed gates at transistor level. The current is
the supply pin's and the reference and common-mode pins' averages over the last 20 of 30 clocks,
added in magnitude. The limits are 100 nA at tt and 1 uA at ff_hot.

- Attempt 1 held both bias pins at VSS in power-down and pulled the comparator's PMOS mirror line
  to VDD, with the clock generator of commit d1a0993 and the logic of commit 288847a. It drew
  93.2 nA at tt and 2,181 nA at ff_hot (`signoff sim signoff/coder.toml powerdown` on the merge
  commit 2e0094f). The OTA's PMOS mirror line drooped 130 mV below VDD at ff_hot, because its diode
  carried the off NMOS mirror's leakage, so the 300 um tail and the loads conducted. The OTA drew
  1.09 uA from VDD and 0.20 uA through the reset ties from VCM.
- Attempt 2 added switches to the OTA of the drawn core: VBP pulled to VDD, the NMOS cascodes'
  gates grounded, and short series switches under the mirror cascodes, which leak far less than
  the long mirror devices (commit 03ee724, LVS 346 devices). The coder then drew 56.1 nA at tt and
  1,381 nA at ff_hot, of which 387 nA came from VCM down the NMOS cascode and sink stacks, which no
  gate switch can cut (merge commit 9879752 with 03ee724).
- Attempt 3 opened the output ties to VCM in power-down and held the outputs at VSS instead
  (commit 21e8dc3, LVS 356 devices), and the flow stopped buffering the logic's ports, 45 cells
  instead of 53 (commit e43af37). The coder draws 41.0 nA at tt, 12.8 nA at ss_cold and 1,089 nA
  at ff_hot (merge commit 390c922). At ff_hot the logic's gates take 422 nA, the clock generator
  384 nA (270 nA of it leakage with CLK held), the integrator about 120 nA from VDD and 89 nA from
  VCM through its two open 20 um ties, and the comparator 43 nA.
- The ff_hot row stays open in signoff/pending (powerdown_current_hot). The remaining paths are
  leakage of the kit cells in the logic and the clock generator, the delay elements' wide sense
  NMOS, the OTA's follower (21 nA) and its tail (21 nA), and the clock gate's own toggling.

Coincidence output on the sine bench
------------------------------------

- The sine bench (3.2 kHz, 6 dB below overload) was expected to leave OVL low throughout. It
  raises OVL for one clock of 300 (`signoff sim signoff/coder.toml sine --corner tt` on commit
  21971c0). At the sine's steepest fall x moves 0.97 mV a clock, half of σfs, and the bits run
  0 1 1 1 0 1 1 1 1 0. The down step is σ(1 - θ), so after three ones y can still sit above x,
  and a fourth follows. OVL as defined (four equal bits) therefore marks slopes from about half of
  σfs. No fix went in, and the sine_ovl row stays listed as a miss in signoff/pending.

Numerical stops at rising CLK edges
-----------------------------------

- `.ci/run` on a clean clone of commit 3a9b787 ended SIGNOFF FAIL on signoff/coder.toml, because
  two whole-coder transients stopped with 'Timestep too small': the step bench at tt, mismatch
  sample 21, at 2.0766 us, and the idle bench at ss_cold at 244.264 us. Both times are rising CLK
  edges (the second and the 250th). Every other run of that CI reached its end with no wrong
  decision, and all four faults were caught. The idle run at ss_cold had reached its end on
  commit 9879752, before the clock generator's fix of commit 23f99a9 and the integrator's output
  ties of commit 21e8dc3.
- The clock generator's arming loop for PH2 (XARM, XARMN) drops for a few gate delays at every
  rising CLK edge by design, so it was suspected first. Two changes to it were tried and not
  taken. A kit latch (sg13g2_dlhq_1) that follows the clock gate's enable while CLK is high gave
  a gap of 4.9 us across a power-down interval and three phase outputs high in power-down on the
  clock generator bench, because PD then stops PH1 and PH2 on different clocks. A disarm term
  that waits for CLK through a kit delay cell held every clock generator row, but raised its
  power-down current to 71.5 nA at tt, and the step bench at tt with its 30 mismatch samples
  still stopped at 2.0766 us, now in samples 21 and 23 (`signoff sim signoff/coder.toml step
  --corner tt` on commit 5fea01c with that change). So the arming loop is not the cause.
- The stopped deck of sample 21, run again with ngspice alone, every node saved and the end
  time cut to 2.1 us, passed the same edge. The stop depends on the time points that lead up to
  the edge, and its cause is not known yet. It must be found and cured before the power-down
  work is signed off, with the tolerances chosen on a closed-loop run as before.
- The CI run of commit bad999b failed the same way. To count the stops, the step deck of the
  tt mismatch samples (from `signoff sim signoff/coder.toml step --corner tt --samples 22` on
  commit bad999b) was rerun with ngspice alone, one thread a run, for mismatch seeds 1 to 240.
  With the 50 ns largest step, 4 of 80 runs to 8 us (seeds 1 to 40, largest step 49 or 50 ns)
  and 2 of 200 runs to 2.2 us (seeds 41 to 240) stopped, all in the first step after a rising
  CLK edge, five of them at the second edge (2.0766 us). With 100 or 200 ns, 1 of 80 stopped,
  0.6 ns into a falling edge.
- The stopped time step was caught by pausing ngspice on the accepted point at the edge and
  changing one thing before it went on. Its Newton iterations fail at every step size down to
  5e-19 s, and ngspice names no node, because each retry starts from the last failed iterate:
  the kit's OSDI models take the previous iterate as their starting point, with no predictor
  and no limiting. Changing itl4 (to 1,000), abstol, vntol, reltol, gmin, chgtol, trtol or the
  code models' input limiting (convstep, convabsstep) from that point did not carry the step.
  Halving or doubling the clock's 1 kOhm source resistance there did, and raising it by 0.1%
  did not, so the failure follows the edge's own course from that state.
- Attempt 1, the clock gate. The kit clock gate takes CLK on the bottom NMOS of its output
  NAND, below a stack node floating near VDD - Vth, the pattern that stopped the phase logic
  before (Simulation, below). A gate of kit cells with CLK on pin A of its gating NAND (an
  inverter, a NAND latch set by run and reset by PD while CLK is low, the gating NAND and an
  inverter) still stopped in 1 of 80 runs to 8 us (seed 12, at 2.0766 us), against 4 of 80
  with the kit gate. It was not taken, and the kit clock gate stays (R13).
- Attempt 2, a kit buffer (sg13g2_buf_1) between the CLK pin and the clock generator's inputs:
  1 of 21 runs of seed 21 with largest steps of 40 to 60 ns still stopped at 2.0766 us. Not
  taken.
- Attempt 3, the largest step. With 20 ns (21 ns in half of the first 80), none of the same
  280 decks stopped: 0 of 80 to 8 us and 0 of 200 to 2.2 us. At the rate of 6 in 280, the
  chance of no stop in 280 is about 0.2%. cshunt = 1e-15 with 50 ns also gave 0 of 280, but it
  adds 1 fF to every node, the parcels' top plates among them, and it did not cure the stalls
  of the phase logic before (Simulation, below), so it was not taken. The rig
  (benches/coder_rig.inc) now gives every whole-coder deck 20 ns. The runs to 8 us took 43.1
  CPU-s on average against 40.4 with 50 ns (7% more), and those to 2.2 us 10.1 against 11.7.
  Why the shorter step helps is not known; it lowers the rate seen in these decks, and the
  closed-loop runs of CI are the check at every corner.
- In the CI run of commit bb3cc68, the first with 20 ns, every whole-coder transient reached its
  end, but the model bench failed: the core's own step deck (benches/integrator_step.spice),
  which the model bench builds on, had been given the rig's step parameter without including
  the rig. That deck is not a whole-coder deck and keeps its 50 ns (commit 976ad65). `.ci/run`
  on a clean clone of commit 976ad65 then passed: every whole-coder transient reached its end,
  with no wrong closed-loop decision, in 347 CPU-minutes (58 minutes on 8 cores). The stop rate
  at 20 ns is not shown to be zero, only below what 280 decks and one CI run can show, and
  the cause of the stops is still open.

Logic in co-simulation
----------------------

- Without a timescale in the RTL, Icarus under ngspice's d_cosim ran no always block at all, and
  only continuous assignments moved. rtl/dm_ctrl.sv now carries one.
- With RST_N low from power-up and the clock stopped, an asynchronous reset taken straight from
  the pin never fired in d_cosim, because the inputs are set before any process waits. INT_RST
  went unknown at release. The registers now take their reset from an always_comb copy of the
  pin, whose first evaluation at time zero is an edge that they see. The Icarus reset test runs
  this sequence and fails on any unknown output.
- signoff replaces $ROOT in a deck and in the files the deck includes, but not in a listed cell's
  own file, so the d_cosim model card in dm_logic.spice could not find the compiled image. The
  card now stands in spice/dm_ctrl_cosim.inc, which dm_coder.spice includes.

Integrator layout
-----------------

- The core's LVS met the OTA's estimated wire loads, which are ideal elements. The OTA is now
  bare, and the ota bench puts the loads beside it in their own subcircuit (spice/ota_wiring.spice),
  with the loaded inner nodes brought out as ports. A wrapper around the OTA hid it from the
  OTA's rows, which then read "not measured".
- A 0.15 um wide device (XMLK) was left with a floating gate: its PCell ends the poly only 0.105 um
  past the channel, short of the gate bar. The bar now starts at the PCell's own poly end.
- Gate contacts lay outside the poly (Cnt.g), because a 0.16 um contact is wider than a 0.13 um
  finger, and some shapes were off the 5 nm grid. The bar is widened around each contact and every
  shape is snapped to the grid.
- Each ntap1's buried layer stuck out of the one that the deck generates under a wide well
  (NBL.a). The wells now reach 1.4 um beyond the taps. Taps repeat every 10 um in each row for the
  latch-up rules (LU.a, LU.b), and the standard cells abut at their rails, since a bounding-box
  spacing left an implant notch (pSD.b).
- The first extraction gave θ = -5.78%. Long parallel trunks put one parcel's top plate beside
  another parcel's bottom plate, with 35 to 44 fF between them. The parcel array now sits beside
  its switches, the top-plate nets take the first tracks with VSS between them and the switched
  lines, and the pitches are wider. The couplings fell to 1 to 3.6 fF and θ returned to 2.11%.
- The extracted step is 3.3% above the schematic's (2.064 against 1.999 mV at tt). Magic extracts
  about 0.37 fF between the two plates of each 2.5 um parcel unit beside its MIM device, and this
  adds to the unit's 9.8 fF. The row still held (2.080 mV at ff_hot against 2.1), with 1% left.
  C_I's trim squares (XCIP8, XCIN8) are now 42.4 um instead of 21.8 um, which puts the extracted
  step at 1.9989, 1.9865 and 2.0139 mV at tt, ss_cold and ff_hot in the whole coder and the
  same to 0.1 uV in the core's own bench, with θ at 2.11% as before (`signoff sim
  signoff/coder.toml step --corner tt,ss_cold,ff_hot --samples 0` and `signoff sim
  signoff/integrator.toml step` on the working tree of commit 607011d).
- In the CI run of commit a5f5a17 the layout fault's build failed and so counted as no catch.
  The kit's PCell library writes and deletes fixed file names in the temporary folder, and the
  two faults' copies built the layout at the same time. The script now gives each run its own
  temporary folder. The CI run of commit 11eda7a had passed the same check.
- Magic writes every finger as its own transistor, so the extracted core had 227 MOS devices and
  the step bench cost 218 CPU-s at tt against 128 on the schematic. layout/merge_fingers.py joins
  the fingers that share every terminal into one device with ng set and the areas summed, 109
  devices in all, and the step bench then took 165 CPU-s with the same step and θ.
- The top of the first half of XMSP (four 13 um fingers, 27.8 um of active) lay 20.8 um from the
  nearest substrate tie, past LU.b's 20 um for every part of an N+ active outside the well. The
  10 um tap spacing counts from where a tap starts, not from each device's far corner, so a
  tall, wide device between two taps 35 um apart passed it. The kit's deck, which signoff runs,
  did not flag it: it marks only an active that no sized tie touches at all. The row placer now
  puts a tie before a device when the next tie, right after it, would leave the top of an active
  between the two out of 19.8 um of both, and stops if one device is too wide for that. One tie
  went in, before that half, and every part of the N+ and P+ actives of the core and the macro
  is now within 20 um of a tie of its kind. That was measured once, on the GDS of both, with a
  script that grows each tie by a 256-sided circle of 20 um; the script is not part of the
  project or of CI.

Comparator layout
-----------------

- In the first cut every channel's tracks were sorted by name, so the StrongARM's strobe clkb ran
  beside latn and nothing ran beside latp. The extraction gave latn 4.4 fF to clkb against 0.4 fF
  on latp, and the falling strobe gave the latch an offset above 10 mV. The comparator bench got
  four of its 1 mV decisions wrong at tt.
- With each pair on adjacent tracks and spare pitches around it, tt and ss_cold decided right,
  but at ff_hot decisions 3 and 5 came out 0. The pairs still saw different neighbours and
  lengths: 15 fF more on outn than on outp, latn-midp 1.44 fF against latp-midn 0.27 fF, and
  FBP-INN 20 fF against 0.06 fF.
- The routing is now mirror-symmetric. Every pair runs as neighbours between VSS shields in each
  channel and in the trunk bank, a pair's stubs all run to the farther of its two tracks, the
  right half of each row is drawn mirrored, and a Metal5 plate on outp stands for the substrate
  capacitance of XCL's bottom plate on outn. Every P/N difference fell below 0.3 fF on the
  preamplifier and latch nets, but ff_hot still missed, now at decisions 2 and 6.
- The cause was the circuit. The bench's decisions 2 to 6 hold FB at a 0.4 V common mode, which
  puts the top plates near 0.08 V. At ff_hot the tail then sat only 15 mV above the outputs
  (0.44 V against 0.43 V), the input pair was in triode and the preamplifier's gain at the
  strobe was 0.15, so the StrongARM alone had to resolve 0.14 mV. The schematic passed only
  because it is exactly symmetric. The NMOS loads are now four times wider (XNDP and XNDN 16 um,
  XNXP and XNXN 13.6 um, L = 8 um), which puts the outputs near 0.23 V at ff_hot. The gain at the
  strobe at that common mode is 5.8, the DC gain 11.6 to 12.4 instead of about 16 and the
  preamp noise 14.7 to 17.9 uV on the schematic. The drawn comparator then decides every case of
  its bench at the three corners (`signoff run signoff/comparator.toml`, worst decision 4.30 ns).
- Extracted into every whole-coder bench (the CI run of commit 3fd60d0, stopped before its end),
  the drawn comparator decided 1 of 238 idle and 1 of 320 sine decisions at tt and 2 of 200 ramp
  decisions at ss_cold against the preamplifier's sign. Each had the preamplifier output within
  132 uV of zero, and all went to 1. The latch decides 1 down to about -135 uV at the
  preamplifier output at tt, from couplings of 0.2 fF or less that the mirrored routing leaves
  (latp-outp 0.36 fF against latn-outn 0.15 fF, which alone gives some 40 uV as the latch nodes
  rise during integration). The whole-coder benches simulate the comparator's schematic again,
  and the offset is open in signoff/pending (comparator_extracted).
- The comparator bench reads its .noise contributions by device name, and Magic numbers the
  devices that it extracts, so ngspice stopped on the extracted netlist. layout/name_devices.py
  gives each merged device its schematic name where exactly one schematic device matches it.

Clock generator layout
----------------------

- In the first cut every net ran to Metal4 trunks right of the rows, with the resistors and
  capacitors as a row in the middle. The extracted block carried 837 fF of wiring, the longest gap
  came out at 26.4 to 29.7 ns and the early lead at 5.15 to 6.83 ns. The phase-2 outputs carried
  50 fF against 17 fF on phase 1, because their trunks ran to ports at the top. Tracks are now
  joined by short Metal4 risers near their pins, and each port's own track runs out to the right
  edge.
- Routed locally, the block still gave 25.1 ns of gap and 5.19 ns of lead at ss_cold. The gap
  elements' ready nets crossed the resistor row to reach the logic that they release, so the
  sense devices now sit beside that logic and the passives stand in a column beside the rows.
  Wiring fell to 387 fF, but the RC, sense and output nodes of each delay element still carried
  8 to 25 fF.
- The weak sense pull-up charges that wiring slowly at the cold corner. Taking out the four sense
  nets' extracted capacitance alone brought the lead at ss_cold from 4.3 to 3.7 ns. The NMOS and
  PMOS rows of each element now face each other and send every pin into the channel between them,
  which narrowed the lead's spread across corners from 1.01 to 0.85 ns.
- The rest was taken up in the delay elements: rlen 78 um for the gap elements (was 87.6) and
  31 um for the late ones (was 40). The extracted gap is then 17.03 to 22.54 ns and the lead
  3.51 to 4.37 ns at the three corners (`signoff sim signoff/clockgen.toml clockgen --corner
  tt,ss_cold,ff_hot`). The schematic with these lengths gives 16.1 to 20.2 ns and 3.12 to 3.59 ns,
  so it no longer stands for the drawn block.

Macro
-----

- The first build of layout/coder.py had ten DRC errors, all in the row of the logic's output
  buffers and the power-down switches. Via1 and Via2 cuts came out 0.185 or 0.195 um wide, and
  Metal2 enclosed Via1 by less than 0.005 um, because each cut was snapped edge by edge around a
  pin centre off the 5 nm grid. Cuts are now drawn around a snapped centre. The switches' gate
  contacts had about 0.075 um2 of Metal1, under the 0.09 um2 minimum (M1.d), and now have a
  0.26 by 0.36 um pad.
- With the comparator upright its ports sat at its top, several hundred um above the clock
  generator's, and the phase lines came to 44 to 78 fF of top-level wiring. The comparator is now
  placed flipped about its horizontal axis, so that its ports meet the clock generator's, and the
  phase lines come to 12 to 45 fF.
- The flat extracted macro's power-down deck first ran 31 clocks, which took 38 CPU-minutes a
  corner. The deck now runs 16 clocks and averages five from the tenth rising edge, which in the
  schematic-level power-down bench gave 38.47 nA from VDD against 38.38 nA over twenty clocks.
  In CI the 16 clocks have since taken far longer than that rate gives (Simulation cost, below).

Simulation
----------

- Whole-coder transients stop with "Timestep too small" every 5 to 30 clocks, at clock or
  stimulus edges, with a different node named each time. The clock generator or the logic alone
  ran 100 us clean, and together they failed. The stall was reduced to a single kit flip-flop
  (sg13g2_dfrbpq_1) with its buffers. With ngspice's debug output it is a NaN, not a bad node: a
  trial step lands on an edge that flips a floating stack node inside a cell, and because the
  PSP103 model has no voltage limiting, Newton runs that node to -3.7e7 V until the junction
  current overflows. ngspice then retries from that failed iterate, so every smaller step is NaN
  too. Tighter tolerances (chgtol 1e-16, maxord 1) only moved the failure, at two to three times
  the cost. cshunt = 1e-15 carried some runs further but not all. The cure was to take the
  flip-flops out of the simulation: the logic is now RTL in d_cosim.
- With the logic in d_cosim, the remaining stalls were traced to the analog blocks' own kit cells.
  With ngspice's debug output the first failed iterate already has every node at NaN, and the
  OSDI models retry from it, so no smaller step recovers. Two causes were found in closed-loop idle
  runs with an event-driven stand-in for the logic:

  - A kit NAND that took its timed edge on pin B, the bottom transistor, had its stack node
    floating near VDD - Vth, and a long time step landed on that edge (the clock generator's
    XSEL1, XSEL2, XPH1I and XPH2I, and the SR latch). The input that switches last now goes to
    pin A, next to the output, so the stack node sits at VSS when the edge arrives.
  - The StrongARM's latch nodes, a few fF each, began to regenerate while the steps were long,
    and a run stopped 1.5 ns after the strobe. 10 fF on each lets the step control see it. The
    decision time grows by 0.06 ns at tt.

  Tried and not kept: a sharper sense stage in the delay element, cshunt = 1e-15, chgtol =
  1e-15, itl4 = 100 (each still stalled) and KLU (slower on this circuit).
- With reltol = 1e-3 and chgtol at its default, two or three of 139 idle decisions within 0.2 mV
  of zero at the preamplifier output went against its sign at tt and ff_hot. With reltol = 3e-4
  the same decisions came out right at every corner, at about 50% more time points. chgtol
  1e-16 is no longer used.
- With a series resistance in the supply, ngspice stalled on the supply node during the power-up
  ramp. The decks now drive the supply pins stiff and give the common modes and references
  100 Ohm (20 Ohm) and 10 pF, as their buffers would.
- The first step bench of the stripped reproducer had the bias pins unloaded, so 5 uA into
  100 MOhm put 430 V on them. Such reduced decks must keep a load on every current pin.
- With the quieter comparator and the earlier clock generator, the sine bench at tt stopped with
  "Timestep too small" at 104.638 us (working tree of commit 91c0a85). The stop fell in the
  non-overlap gap, while the gap element's sense stage flipped and its output began to rise; the
  comparator's nodes were quiet there. The same deck with the clock generator of commit 9e96ab9
  ran to its end with 0 wrong decisions of 320, as did the idle bench at ss_cold and ff_hot and
  the ramp bench at tt, ss_cold and ff_hot (commit cbb62c4). Like the stops above, it depended on the path that the
  time steps took, so it is not known that the new clock generator cannot stop the same way.
- The logic built by Verilator through ngspice's vlnggen, in place of Icarus in d_cosim, was
  meant to cut the co-simulation's cost at every time point, which was about 14% of a
  whole-coder run (measured by running the analog blocks without the logic). It was no faster
  on this machine, and INT_RST fell at RST_N's release instead of 12 clocks later. The cause
  was not traced, and the build was not kept.

Simulation cost
---------------

`.ci/run` must stay within 180 CPU-minutes to fit two cores within CI's 120 minutes. It took 333
at the second review. Three attempts at the cost are recorded here and in the sections they
touched, and the miss stays open in signoff/pending (cpu_budget).

- Attempt 1, the benches. The open-loop step and linearity decks now run the integrator, clock
  generator and logic with the comparator's subtractor as the load, so the StrongARM's strobe
  edges add no time points. The step bench takes four steps after the 12 reset clocks (16.9
  clocks against 28.9), the linearity windows five steps each, and the idle bench 250 clocks
  after the clock starts instead of 300. The whole-coder open-loop step then took 105 CPU-s at
  tt with eight steps, against 165 before, and 78 with four steps and the clock generator of
  attempt 2.
- Attempt 2, the clock generator's edges (Clock generator and logic, above). It makes 14% fewer
  time points a clock, where half was the aim. Ideal phases into the same drivers and loads still
  cost about 420 of its 675 points a clock.
- Attempt 3, the logic's co-simulation (Simulation, above). Verilator was no faster than Icarus,
  and KLU had been slower before.
- With all three, `.ci/run` on a clean clone of commit f753281 took 252 CPU-minutes (45 minutes
  on 8 cores). The closed-loop idle, ramp and sine runs alone are 1,725 clocks at 5.3 to 5.8
  CPU-s a clock, about 160 CPU-minutes, and none may lose a corner or be shortened below its
  figure, so 180 needs a lower cost a clock than the circuit's own edges give.
- In the CI run of commit 256e947 the flat macro's power-down bench at ff_hot did not finish
  within its 90 minutes, and signoff/macro.toml ended SIGNOFF FAIL. Its tt run took 85.5
  minutes of wall time, beside the other configurations, for its 16 clocks. The bench's cost had
  been written down as about 75 CPU-s a clock, from a 31-clock deck of 38 CPU-minutes. The same
  deck cut to its first 3.1 clocks took 1,092 CPU-s at tt and 1,024 at ff_hot on that commit's
  extraction, and 922 at ff_hot on the extraction of commit aef9232, the three running side by
  side on an otherwise idle machine, so the layout's new tie is not what made it slow. The
  time-out is now 150 minutes, and in the CI run of commit bfd74a9 the two runs took about 70
  minutes each. Why the bench costs this much was not studied.

Benches
-------

- The first count of wrong decisions flagged one decision at ff_hot, with 0.69 uV at the
  preamplifier. It was the first strobe after reset, where the reset short leaves y at zero and
  the input sits at zero, so it is a tie by construction. That strobe is no longer judged.
- On the extracted core the idle θ at ff_hot read 2.70%, although the double ones came 47 and
  49 clocks apart as at tt. Start-up there is 0 clocks, because y and the input both sit at zero
  through reset, so θ was counted from the release and took in three ones that the comparator
  decided on ties while INT_RST held y. θ is now counted from INT_RST's fall as well, which gives
  2.11% on the same record.
- An idle run whose loop did not settle gave no figure at all, because one error ended the
  measurement. Each figure is now measured on its own, and a missing one fails only its row.

- `.tran 1n` limits ngspice's largest step to 1 ns, so the whole coder took about 2,800 points a
  clock. The transient decks now give the largest step explicitly.

Logic flow
----------

- Sizing the die from a core utilisation stopped the kit's power grid (PDN-0185), because its
  TopMetal1 straps need a core of about 54 um. The die is now fixed at 100 x 100 um with a
  60 um core.
- With PH2's fall taken right on CLK's rise, the hold check from the SEL_M2 latch to the BIT
  register failed by 0.092 ns at the fast corner. The flow's hold repair put in a delay cell,
  which leaves 0.143 ns.
- ORFS reads ABC's clock period from the SDC only under the name clk_period. Under another name
  synthesis got a period of 0.
- A port-to-port set_max_delay from CMP to SEL_M2 matched no path, because the timer splits
  paths at the transparent latch. The 4 ns budget is now an input delay of 8 ns on CMP and
  TEST_BIT after CLK's fall and an output delay on SEL_M2 against PH2, which rises 12 ns after
  CLK's fall.
- `check_setup -unconstrained_endpoints` did not report a SEL_M2 that had only a maximum delay,
  and `report_checks -unconstrained` leaves such paths out of its summary. The flow script asks
  for each endpoint by name.
