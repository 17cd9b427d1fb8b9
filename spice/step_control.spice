* step control of the whole-modulator benches (convert, wake, offset), included where each
* bench had it
* Time points every 2 ns from 6 to 34 ns after each CLK rise, where the comparator decides and
* the choppers swap at every corner (the second revision's clock generator: ckc rises about 8 ns
* after CLK at ff_hot, and the choppers swap about 22 ns after it at ss_cold), with trtol = 4;
* elsewhere ngspice's own step control with a 10 ns limit, within which the keepers of the
* chopper flip-flop and of the comparator's SR latch cannot carry a storage node across half
* the supply (flop.sch, comparator.sch). bypass skips devices whose terminal voltages have not
* moved beyond the tolerances. With the default trtol and a 20 ns limit the StrongARM's
* evaluation was integrated wrongly (0 to 8 wrong decisions per conversion at tt, kit SR latch);
* a 2 ns limit everywhere, the old setting, spent about 40% of the points in the quiet part of
* the cycle. trtol = 4 takes about 30% fewer time points than trtol = 2, the setting before it
* (doc/failures.rst). A larger trtol lets the trapezoidal rule take the StrongARM's regeneration
* in steps longer than its time constant, which can turn the latch the wrong way; a capacitor
* of about 20 fF on each of its regenerative nodes (comparator.sch) slows the regeneration to
* where trtol = 4 follows it (benches/comp_steps.sp keeps the proof at every corner).
* The source only sets breakpoints and loads nothing.
vstep step 0 pwl(0 0 106n 0 108n 1m 110n 0 112n 1m 114n 0 116n 1m 118n 0 120n 1m 122n 0 124n 1m
+ 126n 0 128n 1m 130n 0 132n 1m 134n 0 500n 0) r=0
rstep step 0 1g
.options klu trtol=4 bypass=1
