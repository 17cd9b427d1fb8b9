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

The whole modulator is simulated in transistors, and the benches read BIT
itself where the decimator's flip-flop would sample it. The clock generator
is the second revision of the architecture: its delays are chains of plain
long-channel inverters, and every gate, driver and latch in it is of the
project's own devices (no RC line and no kit cell). Every latch of the IP
(the chopper flip-flop, the reset counter, run2, RUN and the comparator's
SR latch) holds its storage nodes with keepers that the simulator cannot
flip within one step. The comparator's StrongARM carries a capacitor of
about 20 fF on each regenerative node, so that the benches' step control
(trtol = 4) follows its regeneration. In the check run of f4555e5 (.ci/run
on a clean clone, 99.8 minutes on 8 cores) all 25 conversions (five inputs
from -0.7 to +0.7 FS at each of the five corners) tracked within 0.1% of
full scale on the schematic, against the specification's 1%, with every
count of what the loop must never do at zero, and the residual offset over
30 samples was -0.125 to +0.106 mV (mean +- 3 sigma) against +-0.3 mV. The
wake bench still does not find the common modes settled,
because its tail allowance lies inside the cycle-to-cycle spread of the
held common mode (doc/failures.rst), so wake_up stays missed and pending. The comparator alone is checked under the whole-modulator
benches' step control at every corner (comp_steps). The first integrator is
drawn in Magic, clean in DRC and matched in LVS, with OTA1's two gate
lines wired between mirrored neighbours that hold still. Its own
configuration simulates its merged extraction: the drawn input switches,
its area, and the residual offset of the whole modulator with the drawn
integrator in place, +0.050 mV at tt without mismatch against the
specification's 0.3 mV (a lower bound of its |mean| + 3 sigma; -0.058 to +0.122 mV as mean +- 3
sigma over 30 samples in a run by hand). The other whole-modulator benches run on the
extraction by hand only. The sinc3 decimator and the real-number model are not built
yet. signoff/pending lists every part and figure still open.

## Block diagram

```
 INP,INN ─[source 1k]─► integ1 ──x1──► integ2 ──x2──► comparator ──► BIT
                          ▲              ▲                 ▲
  VREF ───────────────────┴── da, db ────┘                 │ ckc
  CLK, EN, CLR ──► clockgen ── ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst ──► RUN
  EN ──────────► bias ── vbn vbnc vbp vbpc VCMI VOCM READY
```

Each integrator holds its OTA between an input chopper (NMOS switches at
VCMI, about 0.45 V) and an output chopper (transmission gates at VOCM = VDD/2).
The switched-capacitor common-mode feedback senses the integrator outputs
after the output chopper. The choppers toggle once per clock cycle, in phase 1
after the comparator has decided, so the chop frequency is 1 MHz. ck1 opens
the op-amp-side switches before ck1d opens the input-side ones, and likewise
ck2 before ck2d. The comparator clock ckc rises with ck1 and falls five
delay stages later; the choppers swap three stages after that, once the SR
latch holds BIT, and only then does ck1d close the input-side switches and
the DAC select of phase 1 (about 24 ns after CLK rises at tt). A swap soon
after ck1d, while OTA1 still recovered from the load that the second
integrator's sampling puts on x1, cost 0.7% of x1 a cycle
(doc/failures.rst).

| block | kind | file |
|---|---|---|
| bias | xschem leaf cell | xschem/bias.sch |
| ota1, ota2 | xschem leaf cells, folded cascode, PMOS input | xschem/ota1.sch, xschem/ota2.sch |
| chop_in, chop_out | xschem leaf cells | xschem/chop_in.sch, xschem/chop_out.sch |
| cmfb | xschem leaf cell, two switched-capacitor banks | xschem/cmfb.sch |
| sw_n, sw_tg | xschem leaf cells, NMOS switch and transmission gate with its driver | xschem/sw_n.sch, xschem/sw_tg.sch |
| comparator | xschem leaf cell, StrongARM and an SR latch of own devices held by long-channel keepers | xschem/comparator.sch |
| clockgen | xschem leaf cell of 272 own transistors: 32 long-channel delay stages in chains, gates, drivers, DAC-select muxes and five flip-flops (chopper, reset counter, run2, RUN) | xschem/clockgen.sch |
| flop | xschem leaf cell with its symbol, flip-flop of own devices held by long-channel keepers | xschem/flop.sch, xschem/flop.sym |
| dly, inv, drv, nand2, nand3, nor2, mux | xschem leaf cells with their symbols, the clock generator's delay stage, gates and drivers of own devices (high-threshold short pmos, for the sleep current) | xschem/dly.sch and the others |
| integ1, integ2 | SPICE above the leaf cells | spice/integ1.spice, spice/integ2.spice |
| chopmod | SPICE top level | spice/chopmod.spice |
| integ1 layout | Magic Tcl script with Magic's sky130 device generators | layout/integ1.tcl |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.9 V reference from the board |
| INP, INN | input | differential input, common mode 0.9 V, from a source of at most 1 kOhm per side; each input is switched onto 2 pF in every phase |
| CLK | input | 2 MHz, 50% duty |
| EN | input | high converts; low powers down and stops the clock generator |
| CLR | input | high at a CLK rising edge resets both integrators for one cycle |
| BIT | output | loop decision, 1 when x2 > 0, valid from about 20 ns after CLK rises until the next rising edge |
| RUN | output | high from the first valid decision until EN falls |

## Results

The figures below come from the schematic (transistors with kit models and
junction areas in the project's own cells, estimated wire loads at the top
level) at the typical corner (tt, 1.8 V, 27 C), with the worst other corner in
brackets. Rows marked "extracted" come from runs with Magic's extraction of
the drawn first integrator in place of its schematic. "The check run of
f4555e5" is .ci/run on a clean clone of that commit on 8 cores, with an
empty HOME and ../shared beside it; "the check run of 00646bd" is the same
with the RC-line clock generator that commit had.
"signoff sim" marks single-bench runs made after the change that they
measure, on the inverter-chain clock generator of this landing. Noise is an
estimate from .noise.

| figure | result at tt | limit | run |
|---|---|---|---|
| sinc2 tracking error, five inputs from -0.7 to +0.7 FS (ss_cold 0.099, ss_hot 0.019, ff_cold and ff_hot within 0.07) | 0.005 to 0.034 %FS | 1 %FS | convert, the check run of f4555e5 (trtol = 2, the unfinished check run of 13f9591: up to 0.087 at ss_cold) |
| wrong decisions, BIT changes outside the decision window, chopper faults, x1 and x2 steps off the difference equations, phase faults, per conversion, all 25 (under trtol = 2: 2, 1 and 2 x2 steps off their fit at ff_cold -0.7 and +0.7 FS and ff_hot -0.7 FS, the unfinished check run of 13f9591) | 0 | 0, own rows | convert, the check run of f4555e5 |
| wrong decisions, BIT changes outside the window and chopper faults over the eight wake cases, every corner | 0 | 0, own rows | wake, the check run of f4555e5 |
| active supply current | 376.6 uA | 600 uA | convert, the check run of f4555e5 |
| OTA1 dc gain in place, lower end of +-0.28 V per side (65.8 dB at ss_hot) | 69.9 dB | 60 dB | ota1, the check run of f4555e5 |
| input-path on-resistance of the drawn first integrator, extracted (7.71 kOhm at ss_cold) | 2.05 kOhm | 10 kOhm, own row | integ1_switch, signoff run of the integ1 configuration |
| bias start-up, worst of EN, 1 us and 1 ms supply ramps (1.07 us at ss_hot) | 1.07 us | 5 us | startup, the check run of f4555e5 |
| wake-up, worst of eight cases, with settled final values | never judged settled (1000 us) at every corner, missed | 5 us | wake, the check run of f4555e5 |
| sleep current, EN low, CLK running, worse of two entry points (4.20 uA at ff_hot) | 0.163 uA | 10 uA | sleep, the check run of f4555e5 |
| comparator, +-1 mV to a full logic level on a 4 ns clock pulse, with 20 fF on each regenerative node (3.84 ns at ss_cold; 2.19 ns without) | 1.51 ns | 20 ns | comp, the check run of f4555e5 |
| comparator alone under the benches' step control (trtol = 4), wrong decisions of 240 at 5 to 20 mV, every corner (at 1 mV: 0 of 80 at every corner) | 0 | 0, own row | comp_steps, the check run of f4555e5 |
| phase margin, OTA1 differential loop (64.8 deg at ss_cold) | at least 89.96 deg | 60 deg | loop, the check run of f4555e5 |
| phase margin, OTA2 differential loop | at least 89.96 deg (a bound, see below) at every corner | 60 deg | loop, the check run of f4555e5 |
| phase margin, OTA1 common-mode loop (72.8 deg at ff_hot) | 73.5 deg | 45 deg | loop, the check run of f4555e5 |
| phase margin, OTA2 common-mode loop (68.8 deg at ss_cold) | 87.1 deg | 45 deg | loop, the check run of f4555e5 |
| in-band input noise at 105 C, estimate from .noise (8.5 uV at ss_hot) | 11.4 uV at ff_hot | 20 uV (stretch) | noise, the check run of f4555e5 |
| clock phase gap and skew (3.80 and 2.18 ns at ff_cold; the check run of 00646bd, RC lines: 3.98 and 2.82 ns at ff_cold) | 5.83 and 3.34 ns | 3 and 2 ns | clockgen, the check run of f4555e5 |
| slowest 10-90% edge at a gate input or output of the clock generator (1.75 ns at ss_cold) | 1.23 ns | 2 ns, own row | edges, the check run of f4555e5 |
| EN falling 30 ns after a CLK rise to the last clock-generator node between the rails (32.1 ns at ss_hot) | 21.4 ns | 40 ns, own row | edges, the check run of f4555e5 |
| residual offset, 30 samples, mean +- 3 sigma (mean -0.0095 mV, sigma 0.038 mV; under trtol = 2, the check run of 00646bd: +-0.382 mV, sigma 0.127 mV) | -0.125 to +0.106 mV | +-0.3 mV | offset, the check run of f4555e5 |
| offset samples with a wrong x1 step, a chopper fault or a DAC-select fault | 0 of 30 | 0, own rows | offset, the check run of f4555e5 |
| residual offset of the drawn first integrator, one sample without mismatch (a lower bound of mean +- 3 sigma), extracted | +0.050 mV | +-0.3 mV | offset, the check run of 1718428 (integ1 configuration, row offset_extracted) |
| residual offset of the drawn first integrator, 30 samples, mean +- 3 sigma, extracted | -0.058 to +0.122 mV (mean +0.032 mV, sigma 0.030 mV; no wrong x1 step, chopper or DAC-select fault in any sample) | +-0.3 mV | offset, signoff sim of benches/extracted.toml, 30 samples, by hand |


Each phase margin comes from a second-order fit of the closed-loop step,
held to that of a second-order loop with the record's own overshoot where
that is lower. A fit at the top of its damping range prints 89.96 degrees,
and the log names it a lower bound, not a measured margin.

The noise bench takes the differential charge on both sides' sampling
capacitors, referred to the differential input, so noise that reaches both
sides alike through the bias lines cancels.

The convert, wake and sleep benches take BIT itself 2 ns before each CLK rise
and load BIT and RUN with a kit MIM capacitor of about 1.6 fF, the input of
the decimator's flip-flop. The input-path bench of the integ1 configuration
closes both input phases, so its current from INP to INN takes two paths of
two gates in series, whose resistance equals one gate's: 7.71 kOhm at
ss_cold on the extraction against 7.77 kOhm for one gate in the switch
bench on the schematic.

Every whole-modulator run is checked against what the circuit must never do.
scripts/decisions.tcl compares each decision with the sign of x2 taken 1 ns
before the comparator clock rises (for |x2| above 10 mV), counts changes of
BIT outside the comparator pulse, and counts cycles whose choppers do not swap
exactly once within 100 ns of the decision. ngspice lands a latch in its other
stable state within one step when nothing in the step's equations stops it,
and keeps the step. The chopper flip-flop (xschem/flop.sch) and the
comparator's SR latch are therefore of the project's own devices: each
storage node holds a MIM capacitor of its own against long-channel keepers
whose current at ff_cold cannot carry it across half the supply within one
10 ns step, and the writes overpower the keepers many times. The reset
counter, run2 and RUN are flip-flops of the same cell. The convert, wake
and offset benches force time points every 2 ns from 6 to 34 ns after each
CLK rise, where the comparator decides, the choppers swap and the delay
chains run at every corner (8 to 72 ns with the RC-line generator),
with trtol = 4, and elsewhere let ngspice choose its steps up to 10 ns, with
bypass on. The old setting, a 2 ns limit everywhere, spent about 40% of its
points in the quiet part of each cycle (doc/failures.rst). These settings live in
spice/step_control.spice. A larger trtol lets the trapezoidal rule take the
StrongARM's regeneration in steps longer than its time constant and turn it
the wrong way: under trtol = 3 a conversion at a crossed corner made 2 wrong
decisions, and under trtol = 4 the comparator alone, with its clock moved
over the breakpoint grid, decided up to 105 of 240 inputs of 5 to 20 mV
wrong at ff_hot. The benches used trtol = 2 until CI stopped a check run at
its 120 minutes; now a capacitor of about 20 fF on each of the StrongARM's
regenerative nodes slows the regeneration so that trtol = 4 follows it, for
about 30% fewer time points (doc/failures.rst). The comp_steps bench runs
that comparator alone under the benches' step control at every corner in
the check, and its row allows no wrong decision at 5 mV and above.

The convert bench also checks every x1 and x2 step against the loop's
difference equations (scripts/loopcheck.tcl). Over the run it fits
x1(k+1) - x1(k) = g1 (u - v VREF) + o1 + c1 s and x2(k+1) - x2(k) =
g2 x1 - g2 b2 v VREF + o2 + c2 s, with v the run's own bit and s the chopper
state at the end of phase 1, and counts the steps that miss their fit by
more than 1% of the fitted DAC step (one chopper fault moves x1 by about
3%). It counts, too, the cycles whose phases overlap or break their order
at 10% of the supply, whose choppers do not swap once between the end of
the comparator pulse and the end of phase 1, or whose DAC selects overlap.
Each count has a row of the project's own at 0 at every corner. A DAC
select may rise while the choppers swap, because in phase 1 it only charges
the reference capacitors, whose op-amp side sits at VCMI through ck1.

The second revision of the clock generator is built (xschem/clockgen.sch).
Its delays are chains of one long-channel inverter (xschem/dly.sch, about
0.5 ns a stage at ff_cold, 0.67 ns at ff_hot and 1 ns at ss_cold). These
long devices are fastest at ff_cold, not at ff_hot as the plan expected
for a biased delay, and the chains are sized there: 4 stages set the skew
(2.18 ns at ff_cold against 2), 8 the gap between the phases (3.80 ns
against 3), and 14 from ck1's rise order the comparator pulse, the chopper
swap and ck1d. The edges bench times every 10-90% edge of the generator's
96 gate-input and output nodes from EN rising to sleep, and the time from
EN falling 30 ns after a CLK rise to the last node standing between the
rails; rows of the project's own hold the slowest edge to 2 ns and that
time to 40 ns at every corner (signoff sim at tt, ss_cold, ss_hot, ff_cold
and ff_hot: 1.23, 1.75, 1.69, 0.88 and 1.09 ns, and 21.4, 28.7, 32.1, 14.2
and 18.4 ns). Two earlier chain
generators cost a third more a conversion than the RC lines and did not
land (doc/failures.rst). This one switches its chains inside the benches'
breakpoint grid, which it lets shrink from 8-72 ns to 6-34 ns after CLK.
Cut convert runs at tt and +0.35 FS took about as long as with the RC-line
generator beside them (99 s against 96 s for the first 10 us, 292 s
against 280 s for the first 24 us), but a whole conversion may cost more:
on this machine today a whole one with the RC-line generator took 22.5
CPU-minutes (a scratch copy of the deck, beside the check run), while the
check run's conversions on the chain generator took about 36 minutes of
wall time each, eight side by side. The two were not run under the same
load, so the ratio is not settled. Either is far from the revision's
budget of 8 CPU-minutes at tt.

The check run of 952e828 (.ci/run on a clean clone, 8 cores)
ended SIGNOFF OPEN, with every failing row on the pending list and every
figure equal to that of the earlier run of a6b7225 described next. It took
124.2 minutes, past CI's 120. Two scratch runs of the clock generators
(about 64 CPU-minutes) shared the machine for its first hour, and every
bench ran slower than in the earlier run even after they had ended: a wake
run took 11 to 14 minutes against 9 to 10, and a clockgen run 7.5 to 8
against about 6. The earlier check run (.ci/run on a clean clone of
a6b7225, with scratch runs of the crossed corners sharing the machine for
its first 15 minutes) took 106 minutes, inside CI's 120 but past the 60
that the clock generator's second revision aims at. It ended SIGNOFF FAIL,
because the offset row, met before, was missed and not yet on the pending
list, and three pending rows (chopper faults, and the offset bench's wrong
steps and DAC-select faults) had nothing failing under them; the commits
after it list the offset row and take the three off. In that run a conversion took 21 to 27 minutes of wall time with all
8 cores busy (about 21 at ss_hot and ff_hot, 25 at ss_cold and ff_cold, 27
at tt while the scratch runs shared the machine); a wake run 9 to 10
minutes, an offset sample about 2, a clockgen run about 6 and an ota1 run 4
to 5. The 25 conversions are about 600 of the check's roughly 840
CPU-minutes, so the check's time follows the conversion's cost, which the
second revision's budget puts at 8 CPU-minutes at tt.

The check run of 3ee4bef (.ci/run on a clean clone, 8 cores, empty
HOME, nothing else running) ended SIGNOFF OPEN, with every figure equal to
the a6b7225 run and every count at zero in all 25 conversions. It took 38.2
minutes. By the time stamps of its files, a conversion took
8.7 to 10.5 minutes of wall time on one ngspice thread, with eight runs
side by side: 8.7 to 9.7 at tt, against the budget of 8 CPU-minutes, and
up to 10.5 at ff_cold. The longest wake case took 4.6 minutes, the longest
clockgen run 2.5, and each offset sample under 1. The design and the
benches are those of the earlier runs; why this run was about three times
faster was not traced. A machine as slow as the earlier ones would bring
the check back near CI's 120 minutes.

The check run of 00646bd (.ci/run on a clean clone, 8 cores,
empty HOME, nothing else running), the first with trtol = 2, ended SIGNOFF
OPEN with 152 of 152 tests passed and took 41.4 minutes (the check run of
0cfd95b, with only documents changed, 43.4). By the time stamps of its files
a conversion took 7.6 to 10.1 minutes of wall time on one ngspice thread, so
about as many CPU-minutes (8.9 to 9.4 at tt, 10.1 at ff_cold), the longest wake case 4.7 minutes, the longest
clockgen run 2.6, an offset sample at most 1.5 and a comp_steps run under
half a minute.

The check run of 13f9591 (the inverter-chain generator, trtol = 2) passed
its 161 tests and was stopped unfinished after about 135 minutes, past CI's
120; CI stopped its own run of a555d15 at 120 minutes. On the next day a
conversion at tt and +0.35 FS took 33.1 CPU-minutes on that design and
26.4 on the RC-line design of 00646bd, side by side (signoff sim), against
about 9 in the check run of 00646bd: the machine ran about three times
slower. trtol = 4, with the comparator's regeneration capacitors, cuts the
time points of a conversion by about 30% (doc/failures.rst).

The check run of f4555e5 (.ci/run on a clean clone, 8 cores, empty HOME,
../shared beside it, nothing else running) passed its 161 tests and took
99.8 minutes, inside CI's 120 but past the 60 that the clock generator's
second revision aims at. By the time stamps of its files a conversion took
19.1 to 29.2 minutes of wall time on one ngspice thread with eight runs side
by side (22.7 to 24.5 at tt, 27.5 to 29.2 at ff_cold), against the budget
of 8 CPU-minutes at tt; a wake case 8.5 to 13.6, an offset sample 1.6 to
2.7, a clockgen run about 6.4, an ota1 run 3.5 to 4.4 and an edges run
2.7. Its signoff of chopmod ended SIGNOFF FAIL for one reason: the offset
row was met, and its pending row had nothing failing under it. The commit
after it removes that row and changes only documents; it was not rerun, so
SIGNOFF OPEN for it is expected, not measured. integ1 ended SIGNOFF PASS.

The check run of 1718428, made the same way on a faster day, passed its
162 tests and took 71.9 minutes. A conversion took 12.5 to 22.0 minutes of
wall time (16.6 to 17.2 at tt), a wake case 5.4 to 10.0 and an offset
sample 1.3 to 2.1. Its chopmod figures equal those of the check run of
f4555e5, and both configurations ended SIGNOFF OPEN: chopmod for its
pending rows, integ1 for the four offset_extracted items that signoff
holds open while the other blocks have no layout, whose figures on the
extraction were met (+0.050 mV, every count at zero).

The offset bench (30 fixed-seed mismatch samples at tt) also prints the
cycles whose x1 step differs by more than 10% from a1 (vin - v VREF), none
in its last run, and counts chopper faults and DAC-select faults per
sample (scripts/steps.tcl). The offset row is met in the check runs of
f4555e5 and 1718428 (sigma 0.038 mV). Under trtol = 2 it was missed in the
check runs of a6b7225 (sigma 0.131 mV) and 00646bd (sigma 0.127 mV), whose
per-sample figures were uncorrelated for the same seeds, and a sample
without mismatch gave +0.102 mV with trtol = 2 and -0.053 mV with trtol =
3 (signoff sim, --samples 0), so part of that spread was the simulator's.
Which of the step-control change and the comparator's capacitors removed
it was not separated.

## Layout

The first integrator is drawn by layout/integ1.tcl with Magic's own sky130
device generators and straight wires (`make layout`, picture in
doc/integ1.png by `make picture`). Its 48 capacitor units of 1 pF form a 7 x
7 common-centroid array around the spare unit, with the Ci1 units of the two
sides on a checkerboard, inside a ring of dummy units. The switches and both
choppers, mirrored about the differential axis, and OTA1, whose input pair
is interdigitated ABBA in its own tied well, each sit in their own p+ guard
ring, and every well is tied inside. OTA1's gate lines in and ip have
mirrored neighbours that hold still: in the switch channel the tracks run
VSS, in, ip and VCMI from the bottom, above the input pair in, tail and ip,
and their risers come first, between a VSS and a VDD riser that run their
whole length, so that every clock line couples to both alike (within 2 aF
in the extraction). signoff/integ1.toml judges DRC, LVS and
extraction, the on-resistance of the drawn input path on the extraction
(benches/integ1_switch.sp), the residual offset of the whole modulator on
the extraction (benches/offset.sp at tt, one sample without mismatch), and
the block's area, 162,423 um2 (signoff's
area figure), under a bound of 180,000 um2, about 10% above this drawing, so
that a redraw that spreads the array or the guard rings shows. Its planted
fault moves one Ci1 unit into the Cs1 group, which LVS must reject. `make extract` writes the extraction with
parallel fingers merged into one instance with mult and m, as the
schematics write them, so that mismatch draws scale as there
(scripts/merge.tcl), which the
integ1 configuration signs off on; unmerged, the drawn fingers took a
conversion from about 17 to 27 CPU-minutes. signoff holds the offset row
open while the other blocks in its bench have no layout, so its four main
items stand on the pending list with reasons that start with 'tool:', and
their items offset_extracted/schematic and the like, which carry the
figures on the extraction, are judged. `signoff sim benches/extracted.toml
BENCH --corner NAME` runs any bench of the whole modulator on it. The
check's conversions, wake and ota1 runs still simulate the schematic: with
the extraction in them an earlier check run was on course to pass its
120-minute limit. On this drawing, by hand (signoff sim of
benches/extracted.toml): OTA1's gain in place 69.9, 66.2, 65.5, 70.7 and 68.4 dB at tt, ss_cold,
ss_hot, ff_cold and ff_hot; conversions at 0 FS
within 0 to 0.012 %FS at those five corners, with every count at zero
(22 to 29 minutes of wall time each, eight runs side by side); the offset over 30 samples -0.058 to +0.122 mV (mean +- 3 sigma), with
no wrong x1 step, chopper or DAC-select fault in any sample. The top-level wires between the blocks are not
drawn, so spice/wire_loads.spice still estimates them.

![integ1 layout](doc/integ1.png)

## Crossed corners

The locked corners pair slow transistors with high resistors and capacitors
and fast ones with low. benches/crossed.toml adds the crossings that the
specification's ranges also allow, and is run by hand, one bench at a time,
outside continuous integration (`signoff sim benches/crossed.toml BENCH
--corner NAME`). Its corners are slow transistors at -40 C and 1.98 V
(ss_cold_vmax), fast ones at 105 C and 1.62 V (ff_hot_vmin), fast ones with
high resistors and capacitors at 1.98 V, cold and hot (ff_rchigh_cold,
ff_rchigh_hot), and slow ones with low resistors and capacitors at 1.62 V,
hot and cold (ss_rclow_hot, ss_rclow_cold).

On this landing's design every short bench (startup, sleep, ota1, loop,
comp, noise, clockgen and switch) and one conversion at +0.7 FS were run once
at each crossed corner (signoff sim, schematic). The conversions were run
again after the change of the step control to trtol = 2, with the comp_steps
bench; the table gives those runs:

| crossed corner | conversion at +0.7 FS | sleep | comparator | gap, skew |
|---|---|---|---|---|
| ss_cold_vmax | 0.111 %FS | 0.14 uA | 1.06 ns | 7.39, 5.03 ns |
| ff_hot_vmin | 0.039 %FS | 2.19 uA | 1.10 ns | 5.09, 3.62 ns |
| ff_rchigh_cold | 0.148 %FS | 0.14 uA | 0.77 ns | 6.89, 4.69 ns |
| ff_rchigh_hot | 0.220 %FS | 4.20 uA | 0.79 ns | 7.50, 5.27 ns |
| ss_rclow_hot | 0.051 %FS | 0.24 uA | 1.58 ns | 5.35, 4.01 ns |
| ss_rclow_cold | 0.010 %FS | 0.13 uA | 2.08 ns | 5.97, 4.32 ns |

Every conversion made no wrong decision, no BIT change outside the decision
window, no chopper fault, no step off the difference equations and no phase
fault, and every clock generator run swapped the choppers 20 times in 20
cycles. The comp_steps bench found no wrong decision at 5 mV and above at any
crossed corner, and 4 and 1 of 80 at 1 mV at ff_rchigh_cold and
ff_rchigh_hot. Under the earlier trtol = 3 the conversion at ff_rchigh_cold
made two decisions against x2 at +20 and +12 mV (0.160 %FS), although the
comparator bench finds 0.03 mV of offset there: the trapezoidal rule had
taken the StrongARM's regeneration in steps longer than its time constant
(doc/failures.rst). The other five conversions under trtol = 3 gave 0.010 to
0.233 %FS with every count at zero. OTA1's gain, 56.3 and 57.4 dB at
ff_hot_vmin and ss_rclow_hot before, is 62.1 and 62.4 dB since the bias core
runs in weak inversion (doc/failures.rst). The active current reaches 511 uA
at ss_rclow_hot, where the specification's 600 uA row does not apply.

The noise bench found no operating point at ss_rclow_cold, nor at the
locked ss_cold corner, where no row asks for it. With a 10 GOhm shunt on
every node it converges at both, and the figures at the other locked corners
move by less than 0.001 uV.

Every row of those benches is met at every crossed corner. The closest are
OTA1's gain, 62.1 dB at ff_hot_vmin and 62.4 dB at ss_rclow_hot against
60 dB, OTA1's differential phase margin, 61.7 degrees at ss_rclow_cold
against 60, and the input-side switch, 7.77 kOhm at ss_rclow_cold against
10 kOhm. OTA2's common-mode margin is at least 66.0 degrees, bias start-up
at most 1.09 us, and the noise estimate from .noise 7.1 to 10.6 uV.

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

The project needs ngspice 45, xschem, Magic (KLayout for the picture), the
sky130A kit under PDK_ROOT, Tcl with tcllib, and `signoff`, the sign-off tool
installed on the machine. Only
SIGNOFF PASS, the last line of `signoff run`, is a sign-off; SIGNOFF OPEN
means that everything that failed is on the pending list.

The main job, the five DC conversions of the whole modulator at the typical
corner:

    make convert

The tests that continuous integration runs (measurement tests, then
`signoff run` on every configuration in signoff/, then the pending list):

    make check

`make netlist` builds every leaf netlist from its schematic into
build/xschem, `make layout` draws the first integrator into
build/layout, and `make extract` (which make check runs first) writes its
merged extraction into build/extracted. While working, `signoff sim signoff/chopmod.toml BENCH
--corner tt` runs one bench at one corner. `make reference`, outside the
check, runs the convert deck cut at its 64th bit twice at tt, ss_cold and
ff_cold, once with the benches' step control and once with a 0.1 ns step
limit (benches/reference.toml, decks written into build/reference by
scripts/reference.tcl), and prints each run's counts and how many
decisions of each pair agree; `tclsh scripts/reference.tcl compare` judges
the runs again without simulating. Its first run (on this landing's
design, +0.35 FS, six runs side by side, about 7 to 8 minutes of wall time
for each cut run with the benches' settings and 42 to 45 with the 0.1 ns
limit) ended with a miss: every run passed the step, phase and decision
checks with every count at zero, but the bits agreed over only the first
35 decisions at tt and 38 at ff_cold before differing on an |x2| of 5 mV or
more, and at ss_cold the two runs took the first decision after reset
(x2 = 0) differently, so nothing was compared. Why the bits part there is
not traced; the benches' step settings are not yet shown right by it.
Its second run, after the change to trtol = 2 (same input, six runs side by
side with one conversion beside them, about 2.7 minutes of wall time for each
cut run with the benches' settings and 16 to 17 with the 0.1 ns limit), ended
with exit 1 again. Every run with the benches' settings passed every count at
all three corners. At ss_cold the bits agreed over the first 35 decisions, up
to one whose |x2| was under 5 mV, which is what the comparison asks. At tt
and ff_cold the two runs took the first decision after reset (x2 = 0)
differently, so nothing was compared. The 0.1 ns run at ff_cold put one x1
step 1.22% of a DAC step off its fit, past the check's 1%, where the run with
the benches' settings stayed within 0.18%: the fine run is not the more
accurate one for the step check.
Its third run, on the inverter-chain clock generator and its shorter
breakpoint grid, is incomplete. The three runs with the benches' settings
finished, with 67 and 68 decisions and every count at zero (no wrong
decision, late BIT change, chopper fault, x1 or x2 step off its fit or
phase fault) at tt, ss_cold and ff_cold, in 12 to 15 minutes of wall time
each, with up to thirteen runs sharing the 8 cores. The three runs with
the 0.1 ns limit were stopped after about 26 CPU-minutes each, unfinished,
to free the machine for the check run, so no bits were compared on this
generator.

## Benches

| bench | what it runs |
|---|---|
| convert | whole modulator at a DC input, 256 bits after RUN; sinc2 average (scripts/sinc2.tcl), supply current, x1 and x2 peaks, decision and chopper counts (scripts/decisions.tcl), step and phase checks (scripts/loopcheck.tcl) |
| wake | enable at four clock phases, clock stopped in sleep, enable pulses of 100 and 300 ns, supply ramp; judged on output and summing-node common modes against final values that must themselves have settled over the last microsecond, states in range and RUN; decision and chopper counts over all cases |
| startup | bias from zero current by EN and by supply ramps of 1 us and 1 ms, against an independent forced-on copy |
| sleep | EN low with the clock running, after a conversion, entering sleep in phase 2 and 30 ns after a CLK rise |
| ota1 | OTA1 in place, bias started by EN, integrator ramped to both ends of +-0.28 V per side, gain from settled pairs (scripts/ota_gain.tcl) |
| offset | first integrator with bias and clock generator, input shorted, drift over 16 chopping periods; x1 step, chopper and DAC-select checks of every cycle (scripts/steps.tcl) |
| loop | both integrators held in each phase and chop state, charge steps through kit capacitors, phase margin by a second-order fit (scripts/phase_margin.tcl) |
| comp | comparator at +-1 mV on a 4 ns clock pulse, with the SR latch flipping each decision |
| comp_steps | comparator alone under the whole-modulator benches' step control, its clock 25 ps later each cycle so that 80 cycles cover one 2 ns interval of the breakpoint grid, at +-20, +-10, +-5 and +-1 mV; decisions against the input's sign (scripts/comp_steps.tcl) |
| noise | .noise estimate of the differential charge on both sampling capacitors in each phase, kT/C and OTA1 shares |
| clockgen | phase gaps, skews, chopper and DAC-select timing, wake, CLR and sleep of the clock generator |
| edges | the clock generator with the comparator driving BIT, from EN rising through wake, a clear and decisions to EN falling 30 ns after a CLK rise; the slowest 10-90% edge of its 96 gate-input and output nodes and the time until every node rests at a rail (scripts/edges.tcl) |
| switch | on-resistance of each switch type over the voltage it passes |

Design failures met on the way, with their causes and fixes, are in
doc/failures.rst; the review of the plan is in doc/design_review.rst.
