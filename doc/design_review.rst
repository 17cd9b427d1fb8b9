Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was
worked as a concrete case through the plan, and the plan was changed where it
held. The last column names the bench or run that covers the finding now, or
the later stage that brings it. The figures quoted come from the review's hand
calculations and difference-equation runs, not from circuit simulation, unless
a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single-bit second-order loop at OSR 128 gives about 85 dB at -6 dBFS,
       not the 94 dB first budgeted, so thermal noise leaves the 84 dB stretch
       row with under 1 dB of margin.
     - serious
     - SQNR budgeted at 85 dB; Cs1 = Cr1 = 2 pF and Ci1 = 20 pF; OTA1 in-band
       noise held near 5 uV.
     - The sndr bench with the ideal model as a known answer (85 +- 1 dB) comes
       with the model stage. The capacitor sizes are in the first integrator.
   * - R2
     - Taking OTA1's noise density near the chop frequency over 7.8 kHz leaves
       out the wideband noise that phase 2 samples, and reads several times low
       at 105 C.
     - serious
     - The noise bench integrates OTA1's closed-loop phase-2 output noise over
       its whole bandwidth, refers it to the input and divides by OSR, and
       prints the kT/C and OTA shares separately.
     - noise bench (ktc_uv, ota1_uv, vn_uv), an estimate from .noise.
   * - R3
     - Charge injection of op-amp-side switches lies outside the chopper;
       threshold mismatch of wide lvt gates alone gives 0.41 mV at 3 sigma.
     - serious
     - Op-amp-side switches are minimum-length NMOS at VCMI, budgeted at
       0.15 mV beside the chopper's.
     - offset bench, 30 fixed-seed mismatch samples at tt.
   * - R4
     - An lvt transmission gate barely conducts at 0.9 V at ss_cold.
     - serious
     - Summing nodes at VCMI (0.45 V) with NMOS switches and a PMOS input
       pair; the input-side budget is 10 kOhm over 0 to 1.25 V.
     - switch bench at ss_cold (ron_input_side_kohm); track at ss_cold comes
       with the corner stage.
   * - R5
     - With a constant-gm bias the OTA's output window shrinks most at ss_hot,
       below what x1 needs at 0.7 FS around 0.9 V.
     - serious
     - Outputs at VOCM = VDD/2, window VOCM +- 0.33 V at ss_hot.
     - ota1 bench at both ends of the swing; convert prints the x1 and x2
       peaks; track at ss_hot comes with the corner stage.
   * - R6
     - The gain was to be measured over a smaller swing than x1 uses.
     - minor
     - Gain taken at both ends of +-0.28 V per side, the lower one reported.
     - ota1 bench (gain_db, both ends printed).
   * - R7
     - Entering sleep only on clock edges lets the integrators run unbiased
       after a stopped clock, a short enable pulse or a supply ramp.
     - serious
     - EN low or a bias that is not ready clears the clock generator's
       synchroniser and counter asynchronously and forces reset; release
       counts edges only with ready high.
     - wake bench: four enable phases, clock stopped in sleep, enable pulses
       of 100 and 300 ns, supply ramp with EN high.
   * - R8
     - The decimator kept stale words valid across sleep.
     - serious
     - RUN clears the decimator and gates its clock; VALID three words after
       RUN.
     - Decimator stage.
   * - R9
     - A decimator clocked in sleep alone exceeds the sleep current.
     - serious
     - Decimator clock gated by RUN; its leakage budgeted at 4 uA.
     - sleep bench covers the modulator; the flow's leakage figure comes with
       the decimator stage.
   * - R10
     - A start-up time measured to 90% of the final value reads zero for a
       bias stuck at zero current.
     - serious
     - Judged against the corner's working current within 10%, from an
       independent forced-on copy, with supply ramps of 1 us and 1 ms.
     - startup bench; a scratch copy with the start-up device on the wrong
       node printed the failing value. The planted fault entry is still open.
   * - R11
     - An .ac stability bench has no operating point with floating summing
       and CMFB nodes.
     - serious
     - Stability from the time domain, with the clock held in each phase and
       chop state and steps through kit capacitors.
     - loop bench; the phase-margin extraction is tested on known
       second-order responses.
   * - R12
     - A planted comparator fault that only adds offset is shaped away and
       moves no model figure.
     - serious
     - The model-moving fault is an OTA1 cascode gate on the wrong bias line.
     - Model stage.
   * - R13
     - The CPU budget of a conversion was a guess.
     - serious
     - Budget from a synchronous-switching probe, lean switch drivers.
     - convert timed at tt (README).
   * - R14
     - The first phase table could not be derived from CLK edges and broke its
       own gap.
     - minor
     - Phase 1 ends from CLK falling; gaps of 3 ns and skews of 2 ns at
       ff_cold.
     - clockgen bench (gap_ns, skew_ns).
   * - R15
     - The slew budget did not cover the worst phase-2 charge.
     - minor
     - 60 uA of output current per side in OTA1.
     - OTA1 sizes; convert at ss_cold comes with the corner stage.
   * - R16
     - Overload beyond 0.7 FS recovers slowly with VALID high.
     - minor
     - The decimator flags 16 equal bits, drops VALID and pulses CLR.
     - Decimator stage.
   * - C1
     - After a long sleep the summing nodes and outputs sit near 0 V. If reset
       only shorts the summing nodes together, Ci carries them to about 0.7 V
       when the outputs rise, and only the sampling capacitors pull them back,
       over 9 to 17 us.
     - serious
     - While rst is high both summing nodes of each integrator are switched to
       VCMI, and the bias cell strengthens VCMI during reset so that it absorbs
       the charge of Ci.
     - wake bench starts with every floating node of the integrators at 0 V
       and judges the summing-node common modes as well.

The first landing was reviewed in the same way, with cut runs of the convert
bench at tt. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The simulator flips latched cells: 12 to 14 of 68 decisions disagreed
       with the sign of x2 at the default step control.
     - serious
     - Breakpoints every 2 ns from 8 to 48 ns after each CLK rise, trtol = 3
       and a 2 ns step limit in the convert and wake benches. Rare flips of
       the chopper flip-flop remain (doc/failures.rst) and are counted.
     - convert prints wrong_decisions, late_bit_changes and chopper_faults,
       held at 0 at tt by rows of the project's own (chopper_faults still
       pending); wake prints the same counts. The offset bench counts wrong
       x1 steps, chopper faults and DAC-select faults per sample
       (scripts/steps.tcl, tests/steps.test), with rows of the project's own.
   * - L2
     - OTA1 gain is 47.8 dB at ss_hot and 53.5 dB at ff_hot.
     - serious
     - At 105 C the constant-gm bias raised every vdsat beyond what the
       stack holds. OTA1 now has its own gate lines at a quarter of the unit
       density, drawn in the first integrator: 65.0 dB at ss_hot and 68.4 dB
       at ff_hot on the extraction.
     - ota1 row at every corner; the extracted figures from hand runs through
       benches/extracted.toml and the integ1 configuration.
   * - L3
     - OTA2's common-mode loop shows 30 degrees at ss_cold.
     - serious
     - lvt CMFB switches of W = 4 to vcmc, with matched refresh switches:
       70.0 degrees at ss_cold. The wake-up miss first seen with them came
       from the simulator's flip-flop faults, and the wake bench now proves
       its final values settled (doc/failures.rst).
     - loop row at every corner; wake bench.
   * - L4
     - The OTA1 noise share is five times a hand estimate.
     - serious
     - The noise bench takes the differential charge of both sides; OTA1's
       share is 6.6 uV at tt against a hand estimate of 63 uV per sample
       (74 uV from .noise, with flicker noise of the sinks).
     - noise bench (stretch row).
   * - L5
     - The check took 90.6 minutes, most of it in 25 conversions.
     - serious
     - Not mended yet. The check run of the ckc change took 73.3 minutes,
       67 of them for the 25 conversions (466 CPU-minutes), and that of the
       layout landing 79.1 minutes (598 CPU-minutes, 442 of them in the
       conversions); a leaner clock generator is the main lever. A check
       run with the extracted first integrator and the redesigned OTA1 was
       stopped at 48 minutes, on course to pass 120, so the check simulates
       the schematic and the extraction runs by hand.
     - the check's time in the README.
   * - L6
     - The phase-margin fit returns the top of its damping range as a value.
     - minor
     - Such a fit prints as the bound it is, and the log says so; records
       with overshoot are held to their overshoot's margin.
     - tests/phase_margin.test; loop bench.
   * - L7
     - The OTA1 noise share swings tenfold across corners, because the bench
       takes one side's charge.
     - serious
     - The bench takes both sides' charge and checks its operating point;
       OTA1's share runs 4.5 to 8.0 uV over the corners.
     - noise bench.
   * - L8
     - The comparator's reset and the choppers' swap shared one edge.
     - serious
     - ckc = NOR(n1, ck1d) ends the evaluation about 6 ns after it starts,
       long before the swap; the comp bench runs on a 4 ns pulse.
     - convert's wrong_decisions at 0 in the five conversions at tt; its
       late_bit_changes, 0 in the previous check run, now count simulator
       flips of the SR latch at the phase-1 edge (pending); comp row.
   * - L9
     - The simulator flips latches at every corner: every latch is a kit
       cell whose nodes hold 1 to 3 fC, beside RC delay lines that hold
       gates in their high-gain region.
     - serious
     - Mended. Every latch of the IP is of own devices: the chopper
       flip-flop, the reset counter, run2 and RUN are flip-flops of
       xschem/flop.sch, and the comparator's SR latch is in
       comparator.sch, each storage node with a MIM capacitor and
       long-channel keepers that cannot carry it across half the supply
       within one 10 ns step at ff_cold. The RC delay lines and the kit
       gates are gone: the clock generator's delays are chains of a plain
       long-channel inverter (xschem/dly.sch), and its gates and drivers
       are of own devices, with every edge at 2 ns or less.
     - convert's wrong_decisions, late_bit_changes, chopper_faults,
       step_faults_x1, step_faults_x2 and phase_faults rows at every
       corner; offset_wrong_steps, offset_chopper_faults and
       offset_dac_faults; clock_edges (edges bench) at every corner.
   * - L10
     - A conversion costs 16 to 24 CPU-minutes and the check 100 to 110 of
       CI's 120 minutes.
     - serious
     - Partly mended. The whole-modulator benches keep breakpoints every
       2 ns from 8 to 72 ns after each CLK rise (trtol = 3 then, 2 since
       L15, about 15% dearer at tt), but
       limit the step to 10 ns elsewhere (2 ns before) and turn bypass on:
       a conversion took about 22 to 26 CPU-minutes at tt, ss_hot and
       ss_cold and about 33 at ff_cold in this landing's check run, against
       32 and up to 50 before. The budget of 8 is not met. Neither of two
       earlier inverter-chain generators lowered the cost: the second, with
       chains in place of the RC lines alone, took 28.3 minutes of wall time
       for a conversion at tt and +0.35 FS against 21.4 for the RC-line
       generator run beside it (signoff sim, doc/failures.rst). The landed
       chain generator runs its chains inside a breakpoint grid cut to 6 to
       34 ns after CLK, and cost about as much as the RC-line generator in
       cut runs (99 s against 96 s for the first 10 us, 292 against 280 s
       for 24 us); over a whole conversion the comparison is not settled
       (22.5 CPU-minutes for the RC-line generator beside the check run,
       about 36 minutes of wall time for the chain generator in the check
       run). The budget is still not met.
     - the check's time in the README.
   * - L11
     - The drawn first integrator is not judged where the specification
       asks.
     - serious
     - Not mended; wake_up-extracted and ota1_gain-extracted stay on the
       pending list, and the integ1 configuration still holds the ota1
       bench.
     - signoff/pending.
   * - L12
     - The bench recorded BIT through a kit flip-flop, which misrecorded
       bits.
     - serious
     - convert, wake and sleep read BIT itself 2 ns before each CLK rise
       and load BIT and RUN with a kit MIM capacitor of about 1.6 fF, the
       decimator flip-flop's input (1.68 fF in the kit's typical liberty).
     - track_typ and track rows.
   * - L13
     - OTA1 misses 60 dB at ff, 105 C, 1.62 V and at ss with low
       resistors, 105 C, 1.62 V.
     - serious
     - Mended in the bias. OTA1's gain peaks at a unit current that
       scales as 1/R, and the old beta multiplier's current scaled about
       as 1/R squared. Its core now runs in weak inversion, where I R is
       set by vt ln 8: 62.1 dB at ff_hot_vmin and 62.4 dB at ss_rclow_hot,
       against 56.3 and 57.4 dB (signoff sim of the ota1 bench).
     - ota1 bench at benches/crossed.toml's corners, by hand; ota1_gain
       row at the locked corners.
   * - L14
     - Conversion figures need a source of at most 1 kOhm per side; no
       document said so.
     - serious
     - Ports table states it, with 2 pF switched each phase; the diagram
       labels the source's 1k.
     - convert bench, 1 kOhm per side.
   * - L15
     - At the crossed corner ff_rchigh_cold a conversion made 2 wrong
       decisions on x2 of +20 and +12 mV; alone under the benches' step
       control the comparator decided up to 83 of 240 inputs of 5 to 20 mV
       wrong at ff.
     - serious
     - The trapezoidal rule took the StrongARM's regeneration in steps
       longer than its time constant. trtol = 2 in spice/step_control.spice
       gave none wrong at 5 mV and above at any locked or crossed corner;
       now trtol = 4 with about 20 fF on each regenerative node
       (comparator.sch) gives none at 1 mV and above at every locked corner
       (the check run of f4555e5, schematic); the crossed corners were not
       rerun.
     - step_control_decisions row (comp_steps bench) at every corner; the
       crossed corners by hand.
   * - L16
     - The drawn first integrator read -1.94 mV of offset without mismatch
       on its extraction.
     - serious
     - Tracks sorted by name set clock lines beside one OTA1 gate line;
       mirrored still neighbours: +0.050 mV extracted.
     - offset_extracted row, integ1 configuration.
   * - D1
     - 20 fF on a latch node does not make ngspice reject a flip.
     - serious
     - Keepers sized so that their current at ff_cold times a 10 ns step
       stays below the node's capacitance times half the supply, with the
       benches' step limit at 10 ns: the chopper flip-flop and the
       comparator's SR latch (numbers beside the devices in flop.sch and
       comparator.sch), and the reset counter, run2 and RUN, which are
       flip-flops of the same cell as the chopper's.
     - late_bit_changes and chopper_faults rows; phase_faults.
   * - D2
     - A bit-for-bit comparison with a 0.1 ns run compares coin tosses.
     - serious
     - The convert bench checks every x1 and x2 step against the
       difference equations, fitted over the run, and counts the cycles
       whose phases break their order (scripts/loopcheck.tcl). make
       reference compares the bits of a 0.1 ns run only up to the first
       decision whose |x2| is under 5 mV.
     - step_faults_x1, step_faults_x2 and phase_faults rows; make
       reference by hand, its runs in the README.
   * - D3
     - The reference runs do not fit the check.
     - serious
     - make reference runs outside the check, cut at the 64th decision:
       its second run took 16 to 17 minutes of wall time for each 0.1 ns
       run, six runs side by side.
     - the README's record of its runs.
   * - D4
     - A current-starved delay stalls in sleep.
     - serious
     - No starved stage: the delays are chains of plain inverters. The
       sleep bench enters sleep 30 ns after a CLK rise (4.20 uA at ff_hot
       with high-threshold short pmos, signoff sim), and the edges bench
       times the last node of the generator standing between the rails
       after EN falls 30 ns after a CLK rise.
     - sleep bench; clock_rest row (edges bench) at every corner.
   * - D5
     - A Schmitt trigger behind a slow ramp is a latch of its own.
     - serious
     - No Schmitt trigger is used; plain inverter chains with edges of
       2 ns or less.
     - clock_edges row (edges bench) at every corner; phase_faults in
       every conversion.
   * - D6
     - Delays are shortest at ff_hot, not ff_cold, for a constant-gm
       current.
     - minor
     - The chains carry no bias current, and their long devices are
       fastest at ff_cold (about 0.5 ns a stage, against 0.67 ns at ff_hot
       and 1 ns at ss_cold), so they are sized there: gap 3.80 ns and
       skew 2.18 ns at ff_cold, 5.04 and 2.85 ns at ff_hot (signoff sim of
       the clockgen bench).
     - clock_gap and clock_skew rows at every corner.
