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

Comparator decisions wrong in the loop
  In the whole modulator, about one decision in five went the wrong way for
  x2 of up to 0.15 of full scale, and the integrator states grew to 0.97 and
  1.4 of full scale at an input of 0.35. The same comparator, replayed
  alone with the recorded x2 and ckc waveforms, decided correctly, and
  tighter step control removed most of the wrong decisions, so the suspect
  is the simulator's integration of the StrongARM's regeneration at the
  default truncation-error tolerance (trtol = 7). With reltol = 1e-4 no
  decision of 40 was wrong, with trtol = 2 one was, at x2 = -21 mV, for 1.3
  times the run time instead of 2.2 (scratch runs, without signoff's
  start-up settings). The wake bench uses trtol = 2; for the conversions it
  is not enough over 256 cycles and costs too much time, see the limit cycle
  below.

Comparator evaluating while the chopper swaps
  ckc first stayed high to the end of phase 1, so the StrongARM was still
  evaluating when the choppers swapped, 40 ns after CLK rose, and the swap
  briefly inverts x2 at the comparator. ckc now ends when late phase 1 starts,
  so the comparator is back in reset before the swap.

Kit flip-flops missing clock edges in simulation
  In the clock generator bench at ff_cold, with a 1 ns step limit, the kit
  flip-flops missed or gained a clock edge. A 0.2 ns limit matched a 0.05 ns
  reference within 0.1 ns at tt, ff_cold and ss_cold, so the clock generator
  bench uses it. The whole-modulator benches keep a 5 ns limit, which was
  checked at tt only.

Offset samples one DAC step off
  In the 30-sample mismatch run of the offset bench at tt (then measured over
  32 cycles), 23 samples gave residual offsets of 0.02 to 1.2 mV, but five
  gave -57, -28, -28, -5 and -4 mV. The -28 and -57 mV samples are exactly
  one and two DAC steps of x1 (0.18 V) over the measured cycles, so an
  integration or a DAC select was lost, not an offset built up. The event
  repeats when the deck is rerun with signoff's start-up file; in sample 20
  the first 30 cycles are clean and the step is lost later. Its cause is not
  found yet. The bench now measures over 16 cycles, and the offset row stays
  pending.

Wake-up never judged settled after a supply ramp
  The wake bench took the final common modes 90 ns into phase 2, while the
  per-cycle samples are taken at the end of phase 1, and the input was 0.6
  of full scale, where x2 leaves the range the bench allows. The final
  values are now taken at the last phase-1 sample, the input is 0.35 of full
  scale, and the summing-node common modes are judged within 30 mV (the OTA
  input pair is indifferent to a few tens of mV there) while the output
  common modes keep 10 mV.

Sampled OTA noise higher than budgeted
  The noise estimate at tt is about 22 uV in band against a 20 uV stretch
  row at 105 C. The kT/C share is 3.8 uV, as planned, but OTA1's wideband
  noise, filtered by the op-amp-side switches and held on Cs1 when ck2 opens,
  gives 21.6 uV: the folded cascode settles in about 2 ns, several times
  faster than the 7.5 MHz that the plan needs, so its noise bandwidth is
  wide. Less input-pair current or more load on OTA1 would trade settling
  margin for noise; that is left for the corner stage.

Limit cycle at zero and negative inputs (open)
  In the five conversions at tt of the check run, +0.35 and +0.7 of full
  scale tracked within 0.68 and 0.85 %FS, but 0, -0.35 and -0.7 gave 5.2,
  3.5 and 2.9 %FS. Their bitstreams hold runs of five or six equal bits, a
  slow limit cycle that the ideal loop never shows at these inputs, and x2
  reached 0.9 to 1.6 of full scale, beyond OTA2's output window. Per cycle,
  the integrator steps match the difference equations to the millivolt, so
  the loop filter is right. In scratch runs of the first forty cycles at
  +0.35 of full scale (without signoff's start-up settings), the first
  attempt (default step control, ckc held to the end of phase 1) made one
  wrong decision in five, and the second (ckc ending before the chopper
  swaps, trtol = 2) one in forty; the check run shows that the second still
  leaves these runs over 256 cycles. A scratch run at reltol = 1e-4 made no
  wrong decision in forty cycles but takes 2.2 times as long, which the
  check cannot afford. The 25 conversions at trtol = 2 took most of the
  check's 91 minutes, so the convert bench is back at the default step
  control until the comparator is mended. Still to try: a comparator
  whose regeneration the simulator follows at the default step control
  (slower latch nodes, a weaker tail), and clamping x2 at OTA2.
