* step control of the whole-modulator benches (convert, wake, offset), included where each
* bench had it
* Time points every 2 ns from 6 to 34 ns after each CLK rise, where the comparator decides and
* the choppers swap at every corner (the second revision's clock generator: ckc rises about 8 ns
* after CLK at ff_hot, and the choppers swap about 22 ns after it at ss_cold), with trtol = 2;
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
vstep step 0 pwl(0 0 106n 0 108n 1m 110n 0 112n 1m 114n 0 116n 1m 118n 0 120n 1m 122n 0 124n 1m
+ 126n 0 128n 1m 130n 0 132n 1m 134n 0 500n 0) r=0
rstep step 0 1g
.options klu trtol=2 bypass=1
