Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the
scratch or bench runs named, at the typical corner unless another is given.

OTA1 gain 58 dB in the first cut
  The first folded cascode (input pair at L = 0.5, sinks and sources at L = 1,
  cascodes at L = 0.5) gave 57.7 dB in a scratch dc sweep with ideal bias. The
  fold nodes were loaded by the input pair's and the sinks' output
  conductance, and the short NMOS cascodes had an intrinsic gain near 100.
  The input pair went to L = 1, the sinks, sources and tail to L = 2 and the
  NMOS cascodes to L = 2, which gave 71.9 dB in the same sweep.

Fingered devices with no model
  nfet_01v8 with W = 4, nf = 2 stopped ngspice with "Dsub is negative", and
  W = 6, nf = 3 with "Vsat is not positive": the kit bins such devices
  outside its fitted range. Wide devices are now unit devices with mult.

Mirror ratio error between bias and OTA
  The bias cell was built on units of L = 1 while the OTAs mirror at L = 2.
  At the same gate voltage an L = 2 NMOS carried 25% more and an L = 2 PMOS
  26% less than the scaled unit, which the CMFB would have had to absorb as
  an output common-mode error. The bias multiplier, its mirrors and the
  cascode replicas were moved to the same lengths as the OTA devices.

Bias start-up stalled at the typical corner
  A start-up device from VDD into vbn, gated by vbp, shut off while the core
  was still in weak inversion, because the PMOS unit needs about 1.26 V of
  source-gate voltage; with 1 pF loads the current then took microseconds to
  grow. The start-up now pulls vbp down until a delay node is charged.

Start-up released too early on a slow supply ramp
  With the kick ending on a vbp mirror, at ff_hot and the 1 ms ramp it
  released at VDD of about 0.6 V, since the kick itself charged the delay, and
  the core fell back to zero. The delay is now charged from vbpc, which only
  falls once the NMOS side conducts.

READY before the current had settled
  READY rose 0.12 us after EN because its delay capacitor also charged during
  the kick. That node is now cleared during the kick and charged by a weaker
  mirror into 0.9 pF.

VCMI dragged by the reset charge
  With a 5 kOhm divider switched onto VCMI during reset, VCMI was still 39 mV
  off 0.5 us after READY when 42 pF were charged through it. The reset
  divider is now 2.5 kOhm per side with W = 8 switches (about 3 mV off).

VOCM 6 mV low
  The enable switch's on-resistance and the resistor's voltage coefficient
  pulled the VDD/2 divider down. The top resistor is shortened to match.

Comparator held its old state
  With the SR latch driven straight from the StrongARM, the NAND loading
  depended on the stored state and beat a 1 mV input, so every decision kept
  the old state. Two kit inverters per side now give both sides equal loads.

False comparator offset from the simulator
  At the default reltol of 1e-3 the comparator bench showed 0.6 to 0.8 mV of
  offset that came from the time-step control, not the circuit. The comp
  bench sets reltol = 1e-5.

Comparator mismatch
  A W = 4, L = 0.3 input pair gave 6.4 mV of offset sigma in a fixed-seed
  mismatch run; W = 8, L = 0.5 in four fingers gives about 3.2 mV.

Output chopper too resistive
  The first output chopper used the input-side gate size and measured
  7.8 kOhm at ss_cold in the switch bench, against a 2 kOhm budget for a
  switch that carries the OTA output current. Its gates were widened four
  times.

Measurement vectors written against the time scale
  ngspice's wrdata writes each vector against its plot's scale, so a record
  of 256 bits built in the transient plot came out as thousands of rows with
  the time as index and garbage past the last bit. The records are now built
  in a plot of their own whose scale is an index, and the readers reject any
  row that is not a number.

Phase margin read from a coarse record
  The first loop records were sampled every 1 ns, while OTA1's phase-2 loop
  settles in about 2 ns; the fit then read 6 degrees. The charge steps now
  have 0.1 ns edges, the records 0.05 ns steps, and the fit stops at twenty
  times the half-step time so that the slow charge-sharing tail through the
  switches does not decide the damping.

OTA2 common-mode loop at 30 degrees at ss_cold
  The switches that join each CMFB sensing bank to vcmc were standard NMOS
  devices of W = 1. vcmc sits at vbn, 0.77 V at ss_cold, so with a 1.62 V
  gate they barely conducted, and with the bank and gate capacitance they
  put a pole near the common-mode crossover: vcmc followed a 26 mV jump of
  the bank in about 12 ns and the outputs rang at about 20 MHz. They are
  now lvt devices of W = 4, and the refresh switches to vbn are the same
  size so that a bank's two injections cancel. With that change the loop
  bench gave 68.9 degrees for OTA2's common-mode loop at ss_cold and 72
  degrees or more elsewhere, and OTA1's, which shares the cell and had rung
  with 18 to 21% overshoot at ss_cold (about 47 degrees, hidden behind the
  fit bound described next), 72 degrees. The change was first held back
  because the wake bench's supply-ramp case at ff_cold then read 6.54 us
  against 2.04 us. That miss came from the simulator: the same netlists
  gave 2.04 us with that case run alone, and with more nodes saved the miss
  moved to another case, in which the chopper flip-flop missed three clock
  edges in reset. With OTA1's decoupled gate lines (next entries) the lvt
  switches are in the design, and the loop bench gives 69.9 degrees at
  ss_cold on the extracted first integrator.

Phase margins printed at the edge of the fit
  The second-order fit of the loop bench returned 89.96 degrees, the top of
  its damping range, for most records, which is a bound and not a margin.
  Records with a fast charge-sharing drop ahead of slower ringing also
  fitted there. The script now prints a fit at the top of its range as that
  range's margin and says in the log that it is a lower bound, prints 0 for
  a fit at the bottom of the range, and holds any record that overshoots by
  0.1% or more to the margin of a second-order loop with the same overshoot.
  The 0.1% floor sits above the few parts in 1e5 that settling tails and the
  simulator's tolerance leave in every record.

Loop bench at a broken operating point
  With EN high from time zero the bias at ss_hot started in its zero-current
  state, and OTA2's outputs sat at 0.16 to 0.23 V in some states, so the
  old figures at ss_hot described no working loop. Early chopper toggles
  also pulled vbn from 0.77 to 0.37 V at ss_cold and left the CMFB banks
  with stale charge, 110 mV off VOCM. EN now rises at 0.1 us, the toggles
  run to 4.5 us and reset releases at 4.75 us, after vbn has settled. At the
  default reltol the first nanoseconds of each record were straight
  segments with ringing of the simulator's own (8.1% undershoot for OTA1 at
  ss_cold against 4.8% with 0.05 ns steps), so the bench sets reltol = 1e-5.

Comparator evaluating while the chopper swaps
  ckc first stayed high to the end of phase 1, so the StrongARM was still
  evaluating when the choppers swapped, 40 ns after CLK rose, and the swap
  briefly inverts x2 at the comparator. The second cut ended ckc when late
  phase 1 started, which is the same edge that clocks the chopper
  flip-flop, so the StrongARM was being reset while the output chopper
  swapped. ckc is now NOR(n1, ck1d): it rises with ck1 and ends when ck1d
  rises, 5.8 ns later at tt (convert at tt, between crossings of a tenth of
  the rail), and the SR latch holds BIT from then on. The comp bench clocks
  the comparator with a 4 ns pulse and still resolves 1 mV in 0.59 ns at
  tt.

Comparator decisions wrong in the simulator
  In cut convert runs at tt and 0 FS (36 us, 66 decisions, each compared
  with the sign of x2 1 ns before ckc rises), ngspice's default step
  control gave 13 wrong decisions, at |x2| of up to 0.36 V. The waveforms
  show two faults that no device drives. The SR latch that holds BIT flips
  within one step while both its inputs are high, and the StrongARM's
  evaluation, taken in steps of 0.2 ns, decides a +16.5 mV input the wrong
  way. Breakpoints every 2 ns from 8 to 48 ns after each CLK rise (a PWL
  source across 1 GOhm in the bench, connected to nothing else) removed the
  wrong decisions of the cut runs. Over whole conversions one remained, at
  +0.35 FS, and trtol = 3 removed it. method = gear with trtol = 14 gave no
  wrong decision but flipped the SR latch eight times in 66 cycles.

Chopper flip-flop flipped by the simulator
  With those settings and the default 5 ns step limit, the five conversions
  at tt made no wrong decision but tracked 0.13 to 0.87 %FS off, where the
  ideal loop stays within 0.04 %FS (difference equations from 300 random
  starting states at 0 and +-0.35 FS). Single cycles lost about 5%
  of their DAC step: in each, the chopper flip-flop's output had flipped
  about 282 ns after CLK rose, inside one step of about 1 ns, as the first
  inverter of the 'late' delay line began to switch and before the
  flip-flop's clock moved. The chopper then swapped in mid-integration, and
  OTA1's summing nodes went 1.1 V apart with one below ground. An internal
  node of the flip-flop reached 3.5 V in that step. The kit's cell netlists
  carry no junction areas, so the nodes between its transmission gates hold
  almost no charge, and a long step lets the solver settle them anywhere.
  A tighter run (trtol = 1, breakpoints every 0.5 ns) and method = gear gave
  more flips, and denser breakpoints around the event did not remove them.
  A step limit makes them rare. In 45 us scratch runs at +0.35 FS, 5 ns gave 3
  flips in 84 cycles, 2, 1 and 0.5 ns none, at 1.2, 1.6 and 2.1 times the
  run time. Over the five whole conversions at tt, though, 2 ns still left
  1 to 5 chopper faults per conversion, and 1 ns 0 to 5 in three of them.
  One such fault moves x1 by about 0.013 FS, which shifts a sinc2 average
  of 256 bits by at most 0.05 %FS. The convert and
  wake benches now use a 2 ns limit and count chopper faults beside wrong
  decisions.

  Junction areas are not the cure. A flip-flop of the project's own devices,
  with their junction areas, in place of the kit cell gave 4 and 2 chopper
  faults in the conversions at 0 and -0.35 FS at tt, and 79 at 0 FS at
  ff_cold. A cut run at tt with the inner nodes saved shows the mechanism:
  in one step of 0.9 ns, 283 ns after CLK rose, the whole latch went to its
  other stable state (master node from 1.8 to 0.08 V, output from 1.8 to
  0.1 V) while its clock and both clock buffers were still steady, and only
  the first inverter of the 'late' line had left its rail (1.57 to 1.18 V).
  Every node of the latch was driven by a conducting device towards the old
  state. The solver found the other solution of the step's equations, and
  the step was kept because the charge that moved, a few fC, lies under the
  truncation-error floor (chgtol, 10 fC by default). Attempts, each on whole
  conversions unless noted:

  * chgtol = 1e-16 removed that one flip in the cut run, but with no
    breakpoints and a 10 ns step limit it left 152 chopper faults, 66 BIT
    changes outside the window and 10 wrong decisions in one conversion at
    tt, and with the bench's breakpoints it took twice the CPU time
    (stopped past 31 CPU-minutes).
  * Breakpoints every 2 ns from 252 to 300 ns after each CLK rise as well,
    over the 'late' line's falling edge: 2 chopper faults and 1 BIT change
    outside the window at 0 FS at tt.
  * Schmitt triggers of own devices in place of the four kit inverters
    behind the RC delays, so that no slow ramp drives a gate: 1 and 0
    chopper faults at tt, but 4 and 10 wrong decisions and 1.26 and 1.35 %FS
    tracking at 0 and -0.35 FS, since the longer phase gaps (12 ns at tt,
    23 ns at ss_cold) moved the decision and the DAC select.

  None of these landed at the time. Mended since: the chopper flip-flop is
  now of the project's own devices (xschem/flop.sch), a master-slave pair of
  transmission gates whose storage nodes each hold a 6 x 6 um MIM capacitor
  (72 fF, 65 fF at ff_cold) against keepers of two 0.42/16 nmos in series
  and a 0.42/8 pmos: 3.5 uA at ff_cold, 35 fC in a 10 ns step against the
  64 fC that would take a node across half the supply, so no step within
  the benches' 10 ns limit can hold the other state as a solution. The
  clockgen bench gives 20 swaps in 20 cycles at every corner (signoff sim),
  and the check run of this landing counted no chopper fault in any
  conversion except one cycle at tt and -0.7 FS whose comparator clock did
  not rise at all (see the pending list).

Kit flip-flops missing clock edges in simulation
  In the clock generator bench at ff_cold, with a 1 ns step limit, the kit
  flip-flops missed or gained a clock edge. A 0.2 ns limit matched a 0.05 ns
  reference within 0.1 ns at tt, ff_cold and ss_cold, so the clock generator
  bench uses it. The whole-modulator benches use 2 ns, which leaves rare
  flips of the chopper flip-flop (see that entry).

Offset samples one DAC step off
  In the 30-sample mismatch run of the offset bench at tt (then measured over
  32 cycles), 23 samples gave residual offsets of 0.02 to 1.2 mV, but five
  gave -57, -28, -28, -5 and -4 mV, exactly one and two DAC steps of x1 over
  the measured cycles. Rerun with more nodes saved, sample 26 showed ck2 and
  ck2d never rising in eight phase-2 windows: the clock generator's run2
  latch (kit nor3 and nor2 cells) flipped within one step about 255 ns after
  CLK rose, as ck1 fell, with no input driving it, so whole integrations were
  skipped. The offset bench now uses the whole-modulator step control and
  scripts/steps.tcl compares every x1 step with a1 (vin - v VREF) for the bit
  applied. No step was lost in 60 sample runs since. The flips of the
  chopper flip-flop remain (see above): a flip in phase 2 costs at most 5% of
  a step, which the 10% step criterion passes, but it shifts the chopping
  phase against the averaging window, whose ends then stop cancelling OTA1's
  chopped ripple (up to 8.4 mV on the step, about 2.6 mV of offset). They
  are counted as offset chopper faults.

Offset bench biased by x1's swing
  With BIT alternating in pairs from the first cycle, x1 swung between 0 and
  +0.36 V, and OTA1's finite gain leaked about -0.06 mV of false offset into
  every sample (the shift over the 30 samples was 0.0615 mV with a spread of
  0.009 mV). BIT now starts one cycle earlier so that x1 swings about zero.

Noise bench at a broken operating point and on one plate
  The noise bench took the noise across one side's Cs1 alone, so noise that
  reaches both sides alike through the shared bias lines, which the
  differential path rejects, counted in full (21.6 uV of OTA1 share at tt).
  At ss_hot its operating point had the bias in its zero-current state,
  which gave the low 2.85 uV. The bench now holds the real first integrator
  in one phase, takes the differential charge on both top plates referred to
  the differential input through observing sources, clamps its common-mode
  servo to the rails, starts every analysis from a reset circuit, and prints
  no figure when the output common mode is more than 10 mV off or vbn is
  under 0.4 V. OTA1's share is now 6.6 uV at tt, and the total 8.3 uV. A hand
  estimate from the operating point (55 uA per input device at 0.59 mS, the
  sinks and sources adding 2.6 times the input pair's noise current, a
  feedback factor of 0.82 and about 4 pF of load) gives 63 uV per sample
  against the 74 uV of .noise, which adds flicker noise above 1 MHz from the
  L = 2 sinks.

Wake-up never judged settled after a supply ramp
  The wake bench took the final common modes 90 ns into phase 2, while the
  per-cycle samples are taken at the end of phase 1, and the input was 0.6
  of full scale, where x2 leaves the range the bench allows. The final
  values are now taken at the last phase-1 sample, the input is 0.35 of full
  scale, and the summing-node common modes are judged within 30 mV (the OTA
  input pair is indifferent to a few tens of mV there) while the output
  common modes keep 10 mV.

Limit cycle at zero and negative inputs
  In the five conversions at tt of the first check run, +0.35 and +0.7 of
  full scale tracked within 0.68 and 0.85 %FS, but 0, -0.35 and -0.7 gave
  5.2, 3.5 and 2.9 %FS. Their bitstreams held runs of five or six equal
  bits, and x2 reached 0.9 to 1.6 of full scale, beyond OTA2's output
  window, while the integrator steps matched the difference equations to
  the millivolt. The wrong decisions above were the cause. With ckc ending
  at ck1d and the bench settings above, the five conversions at tt track
  within 0.09 %FS with no wrong decision and no change of BIT outside the
  decision windows (signoff sim, convert at tt).

Tracking at the fast corners (open)
  In the check run after the ckc change, ff_cold missed the specification's
  1% at -0.35 and 0 FS (1.36 and 2.70 %FS) with 13 to 66 chopper faults,
  14 to 40 BIT changes outside the decision window and up to 2 wrong
  decisions per conversion, so those runs prove nothing about the loop yet.
  ff_hot missed at 0 and +0.7 FS (2.98 and 3.93 %FS) with no wrong decision
  and 2 and 16 chopper faults, which cannot account for it; the cause is not
  analysed yet. With the redesigned OTA1 and the extracted first integrator
  ff_hot gave 1.69 %FS at +0.7 FS, with no wrong decision and 28 chopper
  faults (signoff sim of the convert bench).

OTA1 gain at 105 C
  The ota1 bench read 47.8 dB at ss_hot and 53.5 dB at ff_hot. At 105 C
  the constant-gm bias raises every vdsat, so the PMOS sources sat at theirs
  even at mid swing and the cascodes left saturation at the ends of the
  swing; retuning vbnc and vbpc gave at most 49.4 dB. OTA1 now has its own
  gate lines, mirrored from the shared bias at a quarter of the unit
  density for the sources and sinks, with short, narrower NMOS cascodes to
  keep the fold-node pole high, and 1 pF on its n-side lines against the
  CMFB refresh charge. Block runs gave 70.8, 68.2, 65.7, 72.5 and 68.5 dB at
  tt, ss_cold, ss_hot, ff_cold and ff_hot, and the extracted first
  integrator 65.0 dB at ss_hot and 68.4 dB at ff_hot (signoff sim of the ota1
  bench). It costs about 47 uA of supply and 3.6 times the gate area.

OTA1 gain at the crossed corners
  At the crossings outside the locked corners (benches/crossed.toml, one
  run of each short bench by hand) OTA1 gave 36.0 dB with fast transistors
  at 105 C and 1.62 V with low resistors and capacitors, and 36.7 dB with
  slow transistors at 105 C and 1.62 V with low ones. Low resistors raise
  the bias current by about half, and at 1.62 V the folded cascode runs out
  of headroom: vbpc bottoms out at 0.145 V, the PMOS sources are in triode
  at every output level, and at the low output end the NMOS cascode has
  0.13 V across it against 0.22 V of vdsat. With the redesigned OTA1 the
  same two cases gave 56.3 and 57.4 dB, and shorter gate-line resistors
  59.1 and 58.3 dB, at the cost of 4 dB at mid swing, with the CMFB sinks
  then at their limit.

  With OTA1 fed from an ideal current, its gain at both crossings peaked
  at 12 to 13 uA a unit (62 to 63 dB), and at ss_hot, with high
  resistors, near 10 uA: the best current scales about as 1/R, and the
  strong-inversion beta multiplier's went as 1/R squared. Its core now runs
  in weak inversion (an n pair of 8 and 64 squares, W = 8 and L = 1, fed
  1:1), where I R is set by vt ln 8, so low resistors raise the unit current
  by about a sixth instead of a half (13.1 and 13.3 uA at the two crossings
  against 15.7 and 16.3, 9.3 uA at tt against 10.8). OTA1 then gave 62.1
  dB at ff_hot_vmin and 62.4 dB at ss_rclow_hot, and 69.9, 69.3, 65.8, 70.7
  and 68.4 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (signoff sim of the
  ota1 bench, schematic). The supply current falls by about a tenth.

Whole-modulator runs slower on the extraction
  A conversion at tt took 27.4 CPU-minutes on Magic's extraction of the
  first integrator (then with the earlier OTA1), against about 17 on the
  schematic in the check run. In a 30 us cut of that conversion the
  extraction took 510 s, the same without its parasitic capacitors 474 s,
  and the schematic 277 s: the cost lay in the drawn fingers, each its own
  transistor instance (166 of them, 94 after merging). make extract now
  merges parallel fingers into one instance with m, as LVS does, and keeps
  every capacitor (scripts/merge.tcl). The cut then took 295 s, and the
  whole conversion 23.8 CPU-minutes under the same load.

Wake-up judged against values still moving
  The wake bench judged each case settled against the common modes at its
  last sample, 9.34 us, but those were still moving. During reset no phase
  was on, so the bottom plates of Cs and Cr floated, near 1.5 V after the
  supply ramp. At the first phase 1 after release they were pulled to the
  input, VREF and VSS, VCMI fell from 0.445 V to 0.11 V, and it recovered
  through its 75 kOhm divider with a time constant of about 6 us, the
  summing nodes following it. Against values at 19.34 us the ramp case at
  ff_cold read 5.04 us instead of 2.04. Phase 1 (ck1 and ck1d) now runs
  through the reset count, so the capacitors hold their phase-1 charge
  while the strong divider holds VCMI, and rst releases into a normal
  phase 1. The bench now fails a case whose final common modes moved by
  more than a fifteenth of their window over the last microsecond; the old
  reset moved the summing nodes 3 to 5 mV there and failed every case at
  ff_cold, and the new one moves them by 1.5 mV at most (signoff sim of the
  wake bench at ss_hot and ff_hot).


OTA1 gain at ss_cold on the first extraction of the new OTA1
  The integ1 configuration first gave 44.3 dB at ss_cold, against 68.2 dB on
  the schematic. The ota1 bench refreshed the CMFB only until 2 us while vbn
  was still being pulled by the refresh charge (0.59 V at 1.95 us against
  0.77 V), and the W = 1 CMFB switch to vcmc did not conduct until reset
  ended. The charge shared at that moment left the output common mode 35 mV
  high, where the PMOS cascodes leave saturation at the top of the swing. A
  bench that refreshed until 4 us gave 64.9 dB. The bench now raises EN after
  the operating point, and the CMFB switches are the lvt W = 4 devices: the
  extracted first integrator gives 65.7 dB at ss_cold (signoff sim of the
  ota1 bench in the integ1 configuration).

Tracking at tt after the OTA1, CMFB and reset changes (open)
  With the redesigned OTA1, the lvt CMFB switches and phase 1 running through
  reset, the five conversions at tt on the schematic tracked within 0.005 to
  0.036 %FS except +0.35 FS, which gave 1.46 %FS (signoff sim of the convert
  bench). That run had no wrong decision, but 11 changes of BIT outside the
  decision window and 6 chopper faults, the most of the five. Each BIT change
  falls about 13 ns after CLK with ckc still at 0 V and crosses in one step
  with an overshoot to 1.94 V, in both directions, so it is a flip of the SR
  latch by the simulator. A rerun of +0.35 FS with x1 recorded showed that
  every x1 step matched the comparator's decision. In cycle 143 of 256,
  near the centre of the sinc2 window, the bench's kit capture flip-flop
  recorded a high bit although BIT had been low for 475 ns before the clock
  edge, and one wrong record there moves the average by about 1.4 %FS. A
  bench that reads BIT 2 ns before each CLK rise, with a 55 fF MIM load on
  each SR latch node, is ready but not landed.

Noise bench without an operating point at slow corners
  At ss_cold, and at the crossed corner of slow transistors with low
  resistors at -40 C, the noise bench's operating point failed through
  gmin and source stepping, so the bench printed no figure. Neither corner
  carries the noise row, which is judged at 105 C. A 10 GOhm shunt on every
  node (rshunt) lets both converge, and moves the figures at the other
  locked corners by less than 0.001 uV.

BIT recorded through the bench's kit flip-flop
  The convert bench took each bit from a kit capture flip-flop on BIT, as
  the decimator would. In the previous check run at tt and +0.35 FS its
  record differed from BIT itself, 2 ns before the capturing CLK rise, in
  3 of 256 cycles, with BIT steady, and one such record near the centre of
  the sinc2 window moves the average by about 1.4 %FS; at ff_hot it did so
  in 8 to 23 cycles. The kit cell's latch nodes hold a few fC, and the
  solver flips them as it flipped the chopper flip-flop. The convert, wake
  and sleep benches now read BIT itself 2 ns before each CLK rise and load
  BIT and RUN with a 0.75 x 0.75 um MIM capacitor (about 1.6 fF), the input
  of the decimator's flip-flop (1.68 fF in the kit's typical liberty).

SR latch of the comparator flipped by the simulator
  The comparator's NAND SR latch is two kit cells. Its nodes hold about
  2 fC, and in whole conversions BIT changed outside the decision window
  0 to 11 times at tt, each change about 13 ns after CLK with ckc low and
  crossing in one step. A latch of the project's own devices was built and
  not landed: two storage nodes on 8 x 8 um MIM capacitors (115 fF at
  ff_cold), cross-coupled keepers of W = 0.42 and L = 18 (5.9 uA at
  ff_cold, 59 fC in a 10 ns step against 114 fC to cross half the supply),
  and set and reset devices driven by SETN and RESETN that overpower the
  keepers more than a hundred times. L = 20 keepers did not converge at ss
  with the drain near 0 V. The comp bench gave 1.08, 2.19, 1.66, 0.72 and
  0.75 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot (signoff sim, with the
  pmos cut-off below). Under the convert bench's forced step control
  (2 ns limit, trtol = 3, breakpoints around the decision), the
  conversions of a check run with this latch had each taken 32 CPU-minutes
  at tt and ss_cold and were still running, against the 16 to 24 recorded
  for the kit latch in earlier sessions, so the latch was taken out and the
  run stopped. The next check run, with the kit latch, took as long on this
  machine (about 32 CPU-minutes at tt), and a 12 us cut conversion cost the
  same with and without the bench's change. The latch's cost was therefore
  not shown, and it waited to be landed with a check run of its own. It is
  landed now, with the pmos cut-off below: the comp bench gives 1.078,
  2.193, 1.661, 0.723 and 0.749 ns at tt, ss_cold, ss_hot, ff_cold and
  ff_hot (signoff sim), and the check run of this landing counted no BIT
  change outside the decision window in any conversion.

StrongARM flipped after its decision
  Cut convert runs of the inverter-chain clock generator below (40 and
  20 us at tt, the trapezoidal rule, chgtol = 1e-13) made 14 wrong decisions
  in 74, at |x2| up to 180 mV. The saved nodes show the StrongARM deciding
  correctly within 0.8 ns, then, 1.4 ns later with ckc steady, LN and LP
  exchanging places within one step of 0.6 ns, after which the SR latch was
  written the other way; LN and LP rang from step to step around their
  rails before it. A pmos between VDD and the cross-coupled pmos pair,
  turned off by NAND(SETN, RESETN) once either side has fired, leaves the
  winning side nothing to pull it back up while CK stays high. With the
  trapezoidal rule it still flipped twice in 34 decisions, through the
  supply node of that pair; with method = gear it did not flip in 34
  decisions at tt, ss_cold and ff_cold (20 us cut runs at default
  tolerances). It went with the latch above, and is landed with it.

Inverter-chain clock generator too costly to simulate (not landed)
  A clock generator with inverter-chain delays was built and run, and is not in
  this landing. It had 274 transistors of the project's own in ten xschem
  leaf cells (inverter, delay stage, driver, nand2, nand3, nor2, aoi21,
  aoi22, flip-flop, latch) under a SPICE top: a 28-stage chain of delay
  inverters (0.42/1.2 nmos, 1.8/1.2 pmos) with taps for the phases, and
  flip-flops and latches holding each storage node on 72 fF against two
  0.42/16 nmos in series and a 0.42/8 pmos (3.5 uA at ff_cold, 35 fC in a
  10 ns step against 64 fC). Its clockgen bench met the gap (3.5 ns at
  ff_cold), the skew (2.8 ns at ff_cold), a slowest gate-input edge of
  1.74 ns at ss_cold and 1.78 ns at ss_hot, no node stopped between the
  rails, and 20 chopper swaps in 20 cycles at every corner (signoff sim).
  Its sleep current at ff_hot was 7.6 uA for the whole modulator, against
  0.82 uA with the kit cells, because the kit's cells use high-threshold
  pmos. It failed on cost:

  * The chain sets the time step. Its 28 stages switch one after the other
    over about 30 ns after each clock edge, and a cycle took 260 to 290
    accepted points against about 145 for the RC-line generator. A
    conversion at tt took about 20 CPU-minutes with ngspice's own step
    control and a 10 ns limit, against a budget of 8.
  * At ff_cold every run needed about twice the Newton iterations per point
    (a 5 us clockgen run: 26,787 against 12,223 at tt). Shorter delay
    devices (L = 0.5) brought it down to 15,435, so the long-channel pmos of
    the delay stage at ff and -40 C is most of it; gmin, rshunt and vntol
    changed nothing. A 40 us cut conversion at ff_cold took 21 CPU-minutes,
    so a whole one would pass the bench's 50-minute limit.
  * reltol = 2e-3 with chgtol = 1e-13 halved the points, but the
    StrongARM then decided wrongly in whole steps across its evaluation (34
    wrong decisions in a conversion at tt); with chgtol = 1e-13 alone and
    gear, 0 wrong in 34 decisions at tt and ss_cold once a 0.2 to 0.58 pF
    load slowed ckc, but 2 at ff_cold, and the wake bench's common modes
    then still moved 1 to 2.6 mV in its last microsecond, so 6 of 8 wake
    cases failed.

  The check would have needed about 1,000 CPU-minutes, past CI's 120 minutes
  on 8 cores. The first clock generator stays, and so do its latch flips in
  the chopper flip-flop and the forced step control.

Inverter-chain delays tried again, still dearer than the RC lines (not landed)
  A second try replaced only the six RC lines of the landed clock generator
  with chains of delay units, and kept its kit gates and its five
  flip-flops of own devices. A unit was an xschem leaf cell of four
  inverters (0.42/1.8 nmos, 1.2/1.2 pmos, junction areas) and a fifth for
  the inverted tap; alone in a chain a stage took 0.66 ns at ff_cold and
  1.7 ns at ss_hot, with 10-90% edges of 0.6 to 1.6 ns (scratch runs of
  the chain). Seven units (28 stages) gave g1, g2 and g3 at 4, 12 and 16
  stages after g0, 'late' at 20 and the chopper's break-before-make copies
  at 4. Measured (signoff sim, schematic, run together on this machine):

  * clockgen bench: skew 2.85, 3.94, 4.49, 5.99 and 7.03 ns at ff_cold,
    ff_hot, tt, ss_cold and ss_hot, gaps of 8.4 to 12.5 ns at tt and the
    slow corners, 20 chopper swaps in 20 cycles, and a run current of 10.4
    uA at ff_hot against 14.0 uA with the RC lines (no slow ramp through a
    kit inverter). Its gaps at ff_cold and ff_hot read -14.7 and -11.5 ns,
    an error of the bench: where one DAC-select wire carries a phase-2
    part and then a late-phase-1 part, the bench splits the two at 25 ns
    after CLK, and the chain's 'late' comes at 17 ns at ff_cold. Splitting
    at the rise of ck1 instead is right for both generators, and waits
    for the generator that needs it.
  * Slowest edges at tt (a 3.2 us cut of the same bench, every gate input
    of the generator and the switch lines it drives): ch1 and ch2 5.0 ns
    (kit nor2_1 into the switch load), q3 4.0 ns and the run2 master 4.1 ns
    behind it, ckc, ck1 and ck1d 2.3 to 2.5 ns (kit inv_1), the chain's tap
    nodes 2.1 to 2.3 ns, the chain's inner nodes 1.3 ns. The 2 ns bound of
    the second revision needs drivers of own devices for every line that
    leaves the generator, not only the chains.
  * A conversion at tt and +0.35 FS took 28.3 minutes of wall time, against
    21.4 for the landed generator started 2.6 minutes later beside it, with
    every count at zero in both and tracking within 0.31 and 0.09 %FS. The
    fixed-step clockgen bench took 9 to 9.5 minutes against 6.2 to 6.6.
    Alone, with the convert bench's step control and the clockgen bench's
    sources over 6.1 us at tt (scratch runs), the chain generator took
    4,550 accepted time points and 21,102 iterations against 3,896 and
    17,216 for the RC one: 17% more points, 23% more iterations, and more
    devices to evaluate at each.

  So the chains cost a third more per conversion here, as in the first try
  (about 20 CPU-minutes a conversion at tt against a budget of 8), and the
  check, already at 106 of CI's 120 minutes, would not finish. The RC
  lines stay until the step count that a chain's 20 sequential stages
  force after each clock edge is brought down.

Integrator steps read through the trapezoidal rule's ringing
  In the same cut runs a fit of every x1 and x2 step to the loop's
  difference equations gave g1 = 0.1996 and g2 = 0.502, but with the
  trapezoidal rule at default tolerances the held outputs rang from point to
  point by about 0.6 mV, and 39 x1 and 36 x2 steps of 255 missed the fit by
  more than 1% of a DAC step (2.1% at worst). At reltol = 1e-4 none did
  (0.78% at worst) at 3.5 times the time, and with gear the held x1 stayed
  within 1 uV. A step check at 1% of a DAC step therefore needs gear or a
  tight reltol.

Check past CI's 120 minutes under the forced step control
  The previous landing's check did not finish inside CI's 120 minutes on
  this machine: its conversions took about 32 CPU-minutes at tt and ss_cold
  and up to 50 at ff_cold, where four reached the bench's limit. Many of
  the time points did not serve the decision. In a cut convert run (30 us
  at tt and +0.35 FS) the 2 ns limit alone set 4,000 of every 9,500 points,
  in the quiet 400 ns of each cycle. Cut runs of the same deck (the first
  30 us, 54 decisions at tt and 55 at ff_cold, run side by side on this
  machine; Newton iterations as the measure of cost, since the CPU seconds
  moved with the load), with wrong decisions, BIT changes outside the
  window and chopper faults, all on the kit latches:

  ====================================================  ==========  ==========  ==========
  step control                                           iterations  tt          ff_cold
  ====================================================  ==========  ==========  ==========
  breakpoints 8 to 48 ns, trtol = 3, 2 ns limit (old)    133,144     0, 0, 2     0, 7, 6
  ngspice's own, 1 ns limit                              123,459     11, 0, 2    8, 0, 9
  ngspice's own, 10 ns limit                             58,505      4, 15, 1    10, 8, 5
  ngspice's own, 10 ns limit, xmu = 0.3                  60,020      6, 1, 3     8, 10, 7
  ngspice's own, 10 ns limit, gear                       110,102     3, 56, 11   not run
  breakpoints 8 to 48 ns, 10 ns limit                    71,166      0, 0, 0     2, 1, 2
  breakpoints 8 to 48 ns, 20 ns limit                    68,131      0, 0, 1     3, 1, 2
  ====================================================  ==========  ==========  ==========

  The last setting looked safe on 54 decisions, and a check run was
  started with it: its five whole conversions at tt then made 1, 7, 0, 2
  and 8 wrong decisions, and ss_cold 11 to 24 chopper faults, so 54
  decisions had been too few to judge a rate of about one in a hundred,
  and that run was stopped. With trtol = 3 kept and only the step limit
  raised to 20 ns, 12 us cut runs took 37,773 iterations at tt against
  50,716 for the old setting (82 against 129 s) and 62,323 against 69,456
  at ff_cold; bypass took the time to 75 and 92 s, with the same points.

  The landed setting keeps trtol = 3 and the breakpoints, widened to 72 ns
  after each CLK rise because 'late' and the chopper swap come 62 ns after
  CLK at ss_cold (clockgen bench), limits the step to 10 ns, the limit
  within which the keepers of the new latches cannot cross half the supply,
  and turns bypass on. Five whole conversions at tt with the own latches,
  this setting without bypass and with the 48 ns window made 0 wrong
  decisions, 0 BIT changes outside the window and 0 chopper faults
  (signoff sim). The check run of this landing's design (bypass on, 72 ns
  window) then gave 0 wrong decisions and 0 BIT changes outside the window
  in all 25 conversions, and 0 chopper faults in 24; the one fault, at tt
  and -0.7 FS, is a cycle whose comparator clock did not rise. A conversion
  took about 22 CPU-minutes at tt, 26 at ss_cold and 33 at ff_cold, and the
  whole check 126 minutes, still past CI's 120.

Wake-up never judged settled in the check run (open)
  In the check run of the landing that brought the own chopper flip-flop and
  SR latch, the wake bench read 1000 us, its mark for a case that never
  settles, in most cases at every corner: the integrators' common modes
  moved by up to 4.6 mV over the bench's last microsecond, past its
  allowance of 0.67 mV on an output and 2 mV on a summing node. No decision
  was wrong and no chopper faulted in those runs. The previous landings met
  wake_up with a 2 ns step limit, no bypass and the kit latches.

  Case 0 at tt, rerun alone from the check run's deck with the first
  integrator's common modes written at every point (scratch runs,
  schematic), shows no tail. The held output common mode of
  OTA1 differs from cycle to cycle by 1 to 5 mV with the loop's state (898.8
  to 905.0 mV over the last ten cycles), and the summing nodes, which float
  on Ci in phase 1, follow it within 1 mV. The common-mode feedback swaps
  its capacitor banks with the choppers, and each swap leaves a residue
  that depends on the outputs at that moment. The bench compares the mean
  of two samples with the mean of the two before, so its figure is a draw
  from that spread. The same case with the kit chopper flip-flop read
  0.87 mV, with the old step control 0.70 mV, and with the design of two
  landings ago (kit flip-flop and kit SR latch) under the present step
  control 0.67 mV on OTA2's output, so neither the flip-flop, the latch nor
  the step control is the cause: the allowance sits inside the circuit's
  own spread, and earlier passes were draws that fell under it. The row
  stays pending until either the spread is reduced in the common-mode
  feedback of the drawn first integrator, or the bench tells a tail from it
  over enough cycles, which costs a longer run.

Counter, RUN and run2 latches of kit cells
  The last two faults of the check run before this change both fit a
  flip of the reset counter's kit flip-flops. In the conversion at tt and
  -0.7 FS one cycle had no comparator pulse while the choppers swapped on
  time, and offset sample 30 skipped the integrations of two cycles after
  RUN had risen, with one DAC select missing (0 chopper faults). The
  comparator clock and phase 2 both need q3, the counter's third state,
  so one cycle of q3 low gives exactly those symptoms; the cycles were not
  traced further. The counter, RUN and run2 are now flip-flops of own
  devices (flop.sch, as the chopper's). run2 takes q3 at the CLK fall, so
  it holds through phase 2 and its end, and clears its master as well
  because its clock is high in sleep; RUN takes q3 at the next CLK rise
  and then holds itself through an OR gate. The phase table and the
  release at the third edge are unchanged (t_release 1.083 us at tt
  against 1.081 us, clockgen bench), and the conversion at tt and -0.7 FS
  then tracked within 0.148 %FS with no wrong decision, BIT change outside
  the window or chopper fault (signoff sim). In the check run of this
  landing no conversion at any corner, no wake case and no offset sample
  had a chopper fault, a missing comparator pulse or a skipped phase 2.

Chopper line raised by the flip-flop's master capacitor
  The phase check, new in the convert bench, counted 23 faults in a
  conversion at tt and +0.35 FS (signoff sim, schematic), all on ch2: a 0.2 V spike 283 ns after
  CLK rose, when 'late' falls and the chopper flip-flop's master opens.
  The master's 72 fF then held the level of the last toggle, the opposite
  of its input ch2, and dumped that charge onto the chopper line, which a
  nor2_1 holds low. A spike this small turns on no switch, but it crosses
  the 10% level at which the phases are judged. The flip-flop now takes
  its toggle input from an inverter of its own (dq = not cq), which only
  the flip-flop loads, and the same conversion counted no phase fault
  (signoff sim).

Residual offset over the limit again (closed by the step control below)
  The check run of this landing (schematic) read mean +- 3 sigma of -0.389 to +0.400 mV
  over its 30 samples (sigma 0.131 mV), against +-0.3 mV, with no wrong
  step, chopper fault or DAC-select fault in any sample. The same bench on
  the new clock generator with the previous bias gave +-0.339 mV (sigma
  0.113 mV, signoff sim), and the previous landing -0.289 mV (sigma 0.092
  mV). The figures of the three runs for the same seeds are uncorrelated
  (0.05 to 0.18), so any change of the netlist draws new mismatch
  realizations, and a 3-sigma estimate from 30 samples scatters by about
  13%. The design has no margin on this row. The plan budgets the
  residual to the charge-injection mismatch of the op-amp-side switches
  and the input chopper, but a hand estimate gives them far less: a 1/0.15
  nmos at a volt of overdrive holds about 1.3 fC, the kit's mismatch model
  gives its threshold a sigma of about 9 mV (3.36 mV um over the root of
  its area), and half of the difference of two such switches on 2 pF of
  Cs1 is about 4 uV.
  The source of the 0.13 mV sigma has not been traced. The check run of
  00646bd, the first with trtol = 2, read +-0.382 mV (sigma 0.127 mV). One
  lead: a sample without mismatch gave +0.102 mV at trtol = 2 and
  -0.053 mV at trtol = 3 (signoff sim of the offset bench at tt,
  --samples 0), so the step control alone moves the figure by about the
  size of the spread.
  In the check run of f4555e5 (trtol = 4, a capacitor of about 20 fF on
  each of the StrongARM's regenerative nodes, entry at the end) the same
  30 samples read mean -0.0095 mV and sigma 0.038 mV, -0.125 to +0.106 mV
  as mean +- 3 sigma, with no wrong step, chopper fault or DAC-select fault.
  Which of the two changes removed most of the spread was not separated;
  the row left signoff/pending.


Comparator turned the wrong way by the trapezoidal rule at ff
  At the crossed corner ff_rchigh_cold (fast transistors, high resistors and
  capacitors, -40 C, 1.98 V) the conversion at +0.7 FS made 2 wrong
  decisions, on x2 of +20.2 and +11.7 mV (signoff sim of benches/crossed.toml,
  rerun this session with the same result). The comparator bench finds
  0.03 mV of offset there. The record of the first shows x2 steady at +20 mV
  through the decision and BIT falling within 1 ns of ckc rising. Changing
  the run in any way (another saved node, one more source) changed the
  trajectory, so the decision could not be watched again inside the loop.
  The comparator alone could. A scratch copy of the bench under the
  whole-modulator benches' step control, its clock edge moved in 25 ps
  steps over one 2 ns interval of the breakpoint grid, decided 11 to 15 of
  80 inputs of +-10 and +-20 mV wrong at ff_cold and ff_hot and at
  ff_rchigh_cold, and none at tt, ss_cold or ss_hot. With time points every
  10 ps across the decision it decided every input right, down to 1 mV.
  The wrong decisions came where the decision fell late in a 2 ns interval,
  after the steps had grown past the StrongARM's regeneration time constant
  (tens of ps at ff). The trapezoidal rule then turns that unstable mode's
  sign from step to step, and ngspice keeps the step. Why the conversions
  at the locked fast corners made no wrong decision in the check runs under
  trtol = 3 was not traced; where their decisions fall in the grid was not
  measured.

  Alone at ff_hot (scratch runs), over 80 phases each at +-10 and +-20 mV,
  and again at +-1 and +-2 mV:

  ========================  ====================  =====================  ==================
  step control              wrong of 160, ff_hot  at 1 and 2 mV, ff_hot  CPU at tt, convert
  ========================  ====================  =====================  ==================
  trtol = 3 (before)        30                    75 of 160              443 s
  breakpoints every 0.5 ns  0                     34 of 160              not run
  trtol = 2                 0                     2 of 160               508 s
  trtol = 1                 0                     0                      608 s
  method = gear, trtol = 3  0                     0 (8 at ss_hot)        622 s
  reltol = 1e-4             0                     0                      878 s
  ========================  ====================  =====================  ==================

  The CPU times are of one whole conversion at tt and +0.35 FS each, five
  run side by side on this machine; all five made no wrong decision and
  met every count. The benches now use trtol = 2. Its conversion at
  ff_rchigh_cold and +0.7 FS made no wrong decision. The comp_steps bench
  keeps the proof in the check: the comparator alone under
  spice/step_control.spice, its clock moved over 80 phases of the grid at
  +-20, +-10, +-5 and +-1 mV, with a row of the project's own (no wrong
  decision at 5 mV and above) at every corner. Under trtol = 3 that bench
  gives 57 and 83 wrong of 240 at ff_cold and ff_hot. Under trtol = 2 it
  gives none at any locked or crossed corner, and 1 to 4 of 80 at 1 mV at
  the fast ones. At 1 mV a decision is close to a coin toss for the
  circuit too (design review D2).

Clock generator of inverter chains, third try (landed)
  The clock generator is now the second revision's: every gate, driver and
  delay of the project's own devices with junction areas (xschem/inv, drv,
  dly, nand2, nand3, nor2, mux and flop), and its delays from chains of a
  plain long-channel inverter (0.42/1.2 nmos, 1.26/1.2 pmos). Alone in a
  chain of its own kind a stage takes about 0.5 ns at ff_cold, 0.67 ns at
  ff_hot and 1 ns at ss_cold with 10-90% edges of 1.2 ns at ss_cold
  (scratch runs); at L = 1.3 a tapped stage reached 1.4 ns at tt. Such
  long devices are fastest at ff_cold, so the skew (2.18 ns against 2) and
  the gap (3.80 ns against 3) are smallest there (clockgen bench). Four faults came up on the
  way, each in a scratch or signoff sim run at tt unless another corner is
  named:

  * Slow flip-flop inputs. The counter, run2 and RUN took their inputs
    from nand2 and nor2 gates, which wrote the flip-flops' 72 fF master
    nodes in 2.3 to 2.4 ns at tt (the edges bench). Every flip-flop input
    now comes from a driver: 1.66 to 1.75 ns at ss_cold.
  * Break before make. With one delay stage from each chopper line to the
    other, the gap between one line leaving 10% and the other reaching it
    was 0.42 ns at tt (clockgen bench). Three stages give 1.5 ns at ff_hot
    and 2.7 ns at ss_cold.
  * Leakage. Standard-threshold pmos of 0.15 um leak 107 nA/um at ff_hot,
    high-threshold ones 0.3 nA/um (scratch operating points); with the
    former the clock generator alone drew 6.6 uA in sleep at ff_hot
    against the 10 uA of the whole modulator. Every short pmos of the new
    cells is high-threshold, as in the kit's cells; the long-channel delay
    pmos leaks 2.6 pA/um as it is. The sleep bench then read 4.20 uA at
    ff_hot, as with the kit cells.
  * x1 leaking 0.7% a cycle. The first chain generator kept the old order
    in phase 1 (ck1 and ckc, then ck1d, then the chopper swap), with the
    swap about 3 ns after ck1d instead of 20 ns. Every conversion then
    missed the step check: 30 to 33 x1 steps a conversion off their fit
    by more than 1% of a DAC step, and tracking errors of 0.73 and
    1.48 %FS at +0.35 and -0.7 FS (signoff sim). The residuals followed
    x1 (slope -0.0071, correlation -0.78, a 24 us cut run) and arose in
    phase 1, not phase 2 (a record of 16 cycles: x1 moved by -0.76% of
    itself between 10 and 240 ns after CLK rose, against -0.05% with the
    RC-line generator). ck1d connects the second integrator's sampling
    capacitor to x1, a load step that scales with x1; a chopper swap
    while OTA1 still recovers from it swaps OTA1's unequal input-gate
    charges into the summing nodes. With the swap 8 stages later the
    slope fell to -0.0025, so the residue decays with about 7 ns. The
    generator now ends the comparator pulse five stages after ck1 rises,
    swaps the choppers three stages later, and closes ck1d (and the DAC
    selects, which now follow ck1d) six stages after that, when the
    choppers have swapped: in the same cut run the slope is +0.00009
    and the worst step 0.05% of a DAC step, against -0.0005 and 0.17%
    with the RC-line generator. The phase table keeps its order of
    openings and its gaps; the chopper swap moved from 40 ns to about
    17 ns after CLK at tt, ahead of ck1d.

  Cost: a cut convert run at tt and +0.35 FS over its first 10 us (wake
  and 13 decisions) took 11,749 time points and 99 s against 10,861 and
  96 s for the RC-line generator with its own breakpoint grid, run side by
  side, and over its first 24 us 292 s against 280 s. After each edge the
  chains now switch inside the breakpoint grid, which was cut from 8 to
  72 ns after CLK to 6 to 34 ns. A whole conversion with the RC-line
  generator took 22.5 CPU-minutes on this machine today (a scratch copy
  of the deck run beside the check run), while the check run's
  conversions on the chain generator took about 36 minutes of wall time
  each with eight side by side; the loads differed, so whether the chains
  cost more over a whole conversion is not settled. Neither comes near the
  budget of 8 CPU-minutes;
  the clock generator has 272 transistors, not the revision's estimate of
  about 150, most of them in its five flip-flops (90) and 32 delay stages
  (64).

x2 steps off their fit at ff_cold (closed with the step control below)
  In the unfinished check run of the inverter-chain generator (13f9591,
  schematic) the conversions at ff_cold -0.7 and +0.7 FS and ff_hot
  -0.7 FS made 2, 1 and 2 x2 steps off their fit by more than 1% of a DAC
  step (1.14% at worst), in their first
  cycles after RUN, where x2 reaches -0.52 V; the residual grows with
  |x2|. Tracking was 0.022 %FS, and no decision, chopper or phase went
  wrong. The chain generator swaps the choppers three delay stages after
  the comparator pulse ends, about 1.5 ns at ff_cold, where the RC-line
  generator left about 15 ns. The suspected cause is the one above for
  OTA1, here on OTA2: a swap while it still recovers from the StrongARM's
  reset, which loads x2 unequally when |x2| is large. A 24 us cut run at
  ff_cold with the swap and ck1d four stages later stayed within 0.22%,
  but its first decision after reset went the other way, x2 stayed within
  0.24 V, and the landed timing gave 0.93% in the same cut; the two are
  not comparable, and the change is not landed (signoff/pending).

Check past CI's 120 minutes on a slow machine (trtol = 2)
  CI stopped the check run of a555d15 (the inverter-chain generator) at its
  120 minutes. On the next day a whole conversion at tt and +0.35 FS took
  33.1 CPU-minutes on the chain generator and 26.4 on the RC-line generator
  of 00646bd, run side by side (signoff sim); the check run of 00646bd had
  taken 8.9 to 9.4 for the same deck, so this machine ran about three times
  slower than then. A 12 us cut of the same deck spent 85% of its points
  in the 25 ns after each CLK edge, where the delay chains ripple, with a
  step of 0.1 to 0.25 ns under trtol = 2: 15,766 time points, against
  11,189 with trtol = 4 and 8,302 with trtol = 7; bypass off cost 7% more
  and method = gear more points.
  With trtol = 4 and no other change the comparator alone (comp_steps)
  decided 92 and 105 of 240 inputs of 5 to 20 mV wrong at ff_cold and
  ff_hot: the regeneration of LN and LP, with a few fF each, outruns the
  steps that the slower DP and DN set. A MIM capacitor on each
  regenerative node slows it (scratch comp_steps and comp runs):

  =========================  ==================  ====================  =============
  capacitor on LN and LP     trtol               wrong at 5-20 mV, ff  comp, ss_cold
  =========================  ==================  ====================  =============
  none                       4                   92, 105               2.19 ns
  3 x 3 um (about 20 fF)     4                   0, 0 (0 at 1 mV)      3.84 ns
  3 x 3 um                   5                   3, 3                  3.84 ns
  3 x 3 um                   7                   1, 19                 3.84 ns
  4 x 4 um                   5 to 7              0, 0                  never
  one 3 to 7 um between them 7                   21 to 117             not run
  =========================  ==================  ====================  =============

  At 4 x 4 um the latch stalls at ss_cold with both sides at 0.73 V in the
  comp bench's 3 ns pulse, so 3 x 3 um and trtol = 4 landed. comp_steps
  then gave no wrong decision, at 1 mV either, at all five corners. Whole
  conversions with it (signoff sim): tt +0.35 FS 21.5 CPU-minutes and
  0.005 %FS, ss_cold +0.7 FS 21.2 and 0.087, ff_cold and ff_hot -0.7 FS
  about 25 each and 0.022 and 0.034, every count at zero, the x2 step
  check included, where trtol = 2 had left 2 x2 steps off their fit at
  each of the two ff cases. The check run of f4555e5 then took 99.8
  minutes on 8 cores, inside CI's 120, with all 25 conversions within
  0.1 %FS and every count at zero; a conversion took 19.1 to 29.2 minutes
  of wall time, so the revision's budget of 8 CPU-minutes is still not met
  on a machine this slow.

Offset of the drawn first integrator
  On the merged extraction of the first integrator the offset bench read
  -1.94 mV at tt without mismatch (signoff sim of benches/extracted.toml),
  and -1.87 mV in the first run of the integ1 configuration's new
  offset_extracted row, against +0.003 mV on the schematic: 6.5 times the
  specification's 0.3 mV before any mismatch. layout/integ1.tcl ordered
  each channel's tracks and the risers by net name, so OTA1's gate lines
  had unlike neighbours: the riser of ip ran two pitches from that of ob1,
  the output chopper's inverted ch1, with nothing between them for about
  60 um (2.90 fF, against 0.17 fF to in), and in took 1.83 fF from fb2, the
  CMFB's inverted ch2, and 0.41 fF from db (none on ip). A clock line that
  toggles with the chopper and lies beside one gate alone puts into it a
  charge whose sign follows the chopper state, and the input chopper
  rectifies it into the summing nodes. The report of this fault deleted
  only the 14 capacitors between ip or in and clock lines from the
  extracted netlist and read +0.015 mV; that edit was not repeated here.
  The static neighbours were unlike too (in beside brp in the switch
  channel, ip beside sn and tail).
  Fix: in and ip now have mirrored neighbours that hold still. In the
  switch channel the tracks run VSS, in, ip, VCMI from the bottom; above
  the input pair in, tail, ip; and their risers come first, between a VSS
  and a VDD riser that run their whole length. In the new extraction every
  clock line and the CMFB's switched plates couple to in and ip alike (at
  most 0.17 fF each, equal within 2 aF), and the offset bench reads
  +0.050 mV at tt without mismatch (signoff run of the integ1
  configuration). DRC, LVS, the area (162,423 um2) and the input-path
  on-resistance (7.71 kOhm at ss_cold) are unchanged; OTA1's gain in place
  and conversions at 0 FS on the new extraction are in the README's Layout
  section.

Mismatch on the merged extraction too large
  The first 30-sample offset run on the new extraction (signoff sim of
  benches/extracted.toml) gave -0.036 to +0.106 mV, but 4 samples had x1
  steps off by up to 14.7%, alternating with the chopper state, where the
  schematic's 30 samples had none. scripts/merge.tcl wrote each merged
  device with m alone, and the kit's models scale every mismatch term by
  1/sqrt(l w mult), so a device merged from 24 fingers drew the mismatch of
  one finger, about 4.9 times its own. merge.tcl now writes mult and m, as
  the schematics do. mult enters the kit's MOS models only in those terms,
  so runs without mismatch do not change (the integ1 configuration read
  +0.050 mV before and after). The rerun gave -0.058 to +0.122 mV as
  mean +- 3 sigma (mean +0.032, sigma 0.030 mV) with no wrong x1 step,
  chopper or DAC-select fault in any sample.
