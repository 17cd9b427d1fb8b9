* step control of the whole-modulator benches (convert, wake, offset), included where each
* bench had it
* Time points every 2 ns from 8 to 72 ns after each CLK rise, where the comparator decides and
* the choppers swap at every corner ('late' comes 62 ns after CLK at ss_cold), with trtol = 2;
* elsewhere ngspice's own step control with a 10 ns limit, within which the keepers of the
* chopper flip-flop and of the comparator's SR latch cannot carry a storage node across half
* the supply (flop.sch, comparator.sch). bypass skips devices whose terminal voltages have not
* moved beyond the tolerances. With the default trtol and a 20 ns limit the StrongARM's
* evaluation was integrated wrongly (0 to 8 wrong decisions per conversion at tt, kit SR latch);
* a 2 ns limit everywhere, the old setting, spent about 40% of the points in the quiet part of
* the cycle. trtol = 3 let the trapezoidal rule take the StrongARM's regeneration in steps
* longer than its time constant at ff, which can turn the latch the wrong way: alone, with its
* clock edge moved over the 2 ns grid, 11 to 15 of 80 decisions at +-10 and +-20 mV went wrong
* at ff_cold and ff_hot, and a conversion at the crossed corner ff_rchigh_cold made 2 wrong
* decisions. trtol = 2 gave none at 5 mV and above at every locked and crossed corner, for
* about 15% more time at tt (benches/comp_steps.sp keeps the proof; doc/failures.rst).
* The source only sets breakpoints and loads nothing.
vstep step 0 pwl(0 0 108n 0 110n 1m 112n 0 114n 1m 116n 0 118n 1m 120n 0 122n 1m 124n 0 126n 1m
+ 128n 0 130n 1m 132n 0 134n 1m 136n 0 138n 1m 140n 0 142n 1m 144n 0 146n 1m 148n 0 150n 1m
+ 152n 0 154n 1m 156n 0 158n 1m 160n 0 162n 1m 164n 0 166n 1m 168n 0 170n 1m 172n 0 500n 0) r=0
rstep step 0 1g
.options klu trtol=2 bypass=1
