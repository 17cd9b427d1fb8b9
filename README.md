# chopmod

chopmod is a chopped second-order switched-capacitor delta-sigma modulator for
the telemetry channel of a SKY130 power-management chip. It converts a
differential input of up to 0.7 of full scale (full scale is VREF = 0.9 V
differential) with a 2 MHz clock at an oversampling ratio of 128, for a
7.8 kHz band. It is the Candy-type feedback loop of the published design
(Bandpass and multibit sigma-delta analogue-to-digital converters, section
6.1.1) carried to a 1.8 V supply: two delaying integrators built from chopped,
fully differential folded-cascode OTAs, a StrongARM comparator with an SR
latch, an on-chip bias, and a clock generator that also handles sleep, wake-up
and overload clearing.

The whole modulator is simulated in transistors. At the typical corner the
sinc2 average of 256 bits tracks all five DC inputs within 0.09% of full
scale, with no comparator decision against the sign of x2, and ss_cold and
ss_hot track within 0.75%. ff_cold and ff_hot miss the specification's 1% at
two inputs each, and at ff_cold the simulator still flips the kit cells'
latches (doc/failures.rst). The sinc3 decimator, the
real-number model and the layout of the first integrator are not built yet.
signoff/pending lists every part and figure still open.

## Block diagram

```
 INP,INN ─[1k]─► integ1 ──x1──► integ2 ──x2──► comparator ──► BIT
                   ▲              ▲                 ▲
  VREF ────────────┴── da, db ────┘                 │ ckc
  CLK, EN, CLR ──► clockgen ── ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst ──► RUN
  EN ──────────► bias ── vbn vbnc vbp vbpc VCMI VOCM READY
```

Each integrator holds its OTA between an input chopper (NMOS switches at
VCMI, about 0.45 V) and an output chopper (transmission gates at VOCM = VDD/2).
The switched-capacitor common-mode feedback senses the integrator outputs
after the output chopper. The choppers toggle once per clock cycle, in phase 1
after the comparator has decided, so the chop frequency is 1 MHz. ck1 opens
the op-amp-side switches before ck1d opens the input-side ones, and likewise
ck2 before ck2d. The comparator clock ckc rises with ck1 and falls when ck1d
rises, so the SR latch holds BIT well before the choppers swap.

| block | kind | file |
|---|---|---|
| bias | xschem leaf cell | xschem/bias.sch |
| ota1, ota2 | xschem leaf cells, folded cascode, PMOS input | xschem/ota1.sch, xschem/ota2.sch |
| chop_in, chop_out | xschem leaf cells | xschem/chop_in.sch, xschem/chop_out.sch |
| cmfb | xschem leaf cell, two switched-capacitor banks | xschem/cmfb.sch |
| sw_n, sw_tg | xschem leaf cells, NMOS switch and transmission gate with its driver | xschem/sw_n.sch, xschem/sw_tg.sch |
| comparator | xschem leaf cell, StrongARM and NAND SR latch | xschem/comparator.sch |
| clockgen | xschem leaf cell, kit standard cells | xschem/clockgen.sch |
| integ1, integ2 | SPICE above the leaf cells | spice/integ1.spice, spice/integ2.spice |
| chopmod | SPICE top level | spice/chopmod.spice |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.9 V reference from the board |
| INP, INN | input | differential input, common mode 0.9 V |
| CLK | input | 2 MHz, 50% duty |
| EN | input | high converts; low powers down and stops the clock generator |
| CLR | input | high at a CLK rising edge resets both integrators for one cycle |
| BIT | output | loop decision, 1 when x2 > 0, valid from about 20 ns after CLK rises until the next rising edge |
| RUN | output | high from the first valid decision until EN falls |

## Results

All figures below come from the schematic (transistors with kit models and
junction areas in the project's own cells, estimated wire loads at the top
level) at the typical corner (tt, 1.8 V, 27 C), with the worst other corner in
brackets. They come from the check run: `make check` through .ci/run on a
clean clone of the commit that ended the comparator clock at ck1d, on 8
cores. Noise is an estimate from .noise.

| figure | result at tt | limit | run |
|---|---|---|---|
| sinc2 tracking error, five inputs from -0.7 to +0.7 FS (ss_cold 0.75, ss_hot 0.063; missed at ff_cold, 2.70 at 0 FS, and ff_hot, 3.93 at +0.7 FS) | 0 to 0.087 %FS | 1 %FS | convert, check run |
| wrong decisions and BIT changes outside the decision window, per conversion (up to 2 and 40 at ff_cold) | 0 and 0 | 0, own rows at tt | convert, check run |
| chopper faults per conversion (up to 66 at ff_cold, missed) | 1 to 5 | 0, own row at tt | convert, check run |
| active supply current | 368.7 uA | 600 uA | convert, check run |
| OTA1 dc gain in place, lower end of +-0.28 V per side (47.8 dB at ss_hot, missed) | 63.7 dB | 60 dB | ota1, check run |
| bias start-up, worst of EN, 1 us and 1 ms supply ramps (1.11 us at ss_cold) | 1.08 us | 5 us | startup, check run |
| wake-up, worst of eight cases (3.54 us at ss_cold) | 2.87 us | 5 us | wake, check run |
| sleep current, EN low, CLK running (0.76 uA at ff_hot) | 0.003 uA | 10 uA | sleep, check run |
| comparator, +-1 mV to a full logic level on a 4 ns clock pulse (1.30 ns at ss_cold) | 0.59 ns | 20 ns | comp, check run |
| phase margin, OTA1 and OTA2 differential loops, and OTA1 common-mode loop (a bound, see below) | 90 deg | 60 and 45 deg | loop, check run |
| phase margin, OTA2 common-mode loop (30 deg at ss_cold, missed) | 75 deg | 45 deg | loop, check run |
| in-band input noise at 105 C, estimate from .noise (5.0 uV at ss_hot) | 28.3 uV at ff_hot | 20 uV (stretch) | noise, check run |
| clock phase gap and skew (4.0 and 2.9 ns at ff_cold) | 6.1 and 4.3 ns | 3 and 2 ns | clockgen, check run |
| residual offset, 30 samples, mean and 3 sigma (samples that lose a DAC step) | 33 mV | 0.3 mV | offset, check run |

The loop bench's fit returns 89.96 degrees where a step shows no overshoot,
which is the top of its damping range, so those margins are lower bounds.

Every whole-modulator run is checked against what the circuit must never do.
scripts/decisions.tcl compares each decision with the sign of x2 taken 1 ns
before the comparator clock rises (for |x2| above 10 mV), counts changes of
BIT outside the comparator pulse, and counts cycles whose choppers do not swap
exactly once within 100 ns of the decision. ngspice flips latched cells
without any device driving them when its steps are long, so the convert and
wake benches force time points every 2 ns around the decision and limit the
step to 2 ns, with trtol = 3. The kit's flip-flops still flip now and then,
because their cell netlists carry no junction areas (doc/failures.rst); a
single flip moves a sinc2 average by at most about 0.05 %FS.

The check run took 73.3 minutes on 8 cores. One conversion took 17
CPU-minutes at tt, 16 at ss_cold and 25 at ff_cold (eight runs side by side).
The 25 conversions took 466 CPU-minutes, and the first 67 minutes of the run.
build/signoff/chopmod/spec/values.csv holds every figure at every corner.

Mismatch beyond the offset row, the model, the decimator and the layout are
open and listed in signoff/pending.

## What changed from the published design

| item | published | chopmod | reason |
|---|---|---|---|
| reference | 1.2 V off chip | 0.9 V from the board | 1.8 V supply |
| integrator gains | 1/4 and 1/2, one reference into both | a1 = 0.2, a2 = 0.5, b2 = 0.4 | swing at 1.62 V, and exactly the (1 - z^-1)^2 noise transfer |
| common modes | ground | VCMI at the summing nodes, VOCM = VDD/2 at the outputs | switch overdrive and output headroom |
| comparator | biased differential stage | StrongARM with an SR latch | no current between decisions |
| bias | pins, 250 uA | beta multiplier with start-up | on chip, powered down by EN |
| power control | none | EN gating the clock generator, integrators reset in sleep, RUN and CLR | wake in microseconds |
| chopping | could be disabled | always on | offset |

## Running it

The project needs ngspice 45, xschem, the sky130A kit under PDK_ROOT, Tcl with
tcllib, and `signoff`, the sign-off tool installed on the machine. Only
SIGNOFF PASS, the last line of `signoff run`, is a sign-off; SIGNOFF OPEN
means that everything that failed is on the pending list.

The main job, the five DC conversions of the whole modulator at the typical
corner:

    make convert

The tests that continuous integration runs (measurement tests, then
`signoff run` on every configuration in signoff/, then the pending list):

    make check

`make netlist` builds every leaf netlist from its schematic into
build/xschem. While working, `signoff sim signoff/chopmod.toml BENCH --corner
tt` runs one bench at one corner.

## Benches

| bench | what it runs |
|---|---|
| convert | whole modulator at a DC input, 256 bits after RUN; sinc2 average (scripts/sinc2.tcl), supply current, x1 and x2 peaks, decision and chopper counts (scripts/decisions.tcl) |
| wake | enable at four clock phases, clock stopped in sleep, enable pulses of 100 and 300 ns, supply ramp; judged on output and summing-node common modes, states in range and RUN; decision and chopper counts over all cases |
| startup | bias from zero current by EN and by supply ramps of 1 us and 1 ms, against an independent forced-on copy |
| sleep | EN low with the clock running, after a conversion |
| ota1 | OTA1 in place, integrator ramped to both ends of +-0.28 V per side, gain from settled pairs (scripts/ota_gain.tcl) |
| offset | first integrator with bias and clock generator, input shorted, drift over 16 chopping periods |
| loop | both integrators held in each phase and chop state, charge steps through kit capacitors, phase margin by a second-order fit (scripts/phase_margin.tcl) |
| comp | comparator at +-1 mV on a 4 ns clock pulse, with the SR latch flipping each decision |
| noise | .noise estimate of the kT/C share and OTA1's sampled wideband share |
| clockgen | phase gaps, skews, chopper and DAC-select timing, wake, CLR and sleep of the clock generator |
| switch | on-resistance of each switch type over the voltage it passes |

Design failures met on the way, with their causes and fixes, are in
doc/failures.rst; the review of the plan is in doc/design_review.rst.
