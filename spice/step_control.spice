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
* the cycle. With trtol = 2 a conversion at tt took 33 CPU-minutes (a signoff sim at +0.35 FS,
* on the day after CI stopped a check run at its 120 minutes); trtol = 4 takes about 30% fewer
* time points.
* Larger trtol lets the trapezoidal rule take the StrongARM's regeneration in steps longer than
* its time constant, which can turn the latch the wrong way: alone, with its clock edge moved
* over the 2 ns grid, 92 to 105 of 240 decisions at +-5 to +-20 mV went wrong at ff_cold and
* ff_hot with trtol = 4, and 11 to 15 of 80 at trtol = 3 with the kit's SR latch before. A capacitor of about
* 20 fF on each of the latch's regenerative nodes (comparator.sch) slows that regeneration to
* where the truncation check follows it: none wrong at 1 mV and above at ff_cold, ff_hot and
* ss_cold with trtol = 4 (benches/comp_steps.sp keeps the proof; doc/failures.rst).
* The source only sets breakpoints and loads nothing.
vstep step 0 pwl(0 0 106n 0 108n 1m 110n 0 112n 1m 114n 0 116n 1m 118n 0 120n 1m 122n 0 124n 1m
+ 126n 0 128n 1m 130n 0 132n 1m 134n 0 500n 0) r=0
rstep step 0 1g
.options klu trtol=4 bypass=1
