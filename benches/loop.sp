* loop: stability of both integrators, clock held in each phase and chop state
.param phase1=1 chop1=1

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

* input at its common mode through 1 kOhm per side
vin ins 0 0.9
rinp ins inp 1k
rinn ins inn 1k

* held phases through kit buffers. en rises after the operating point so that the bias starts
* through its own start-up: with en high from the start, the operating point at ss_hot had the
* bias in its zero-current state. the chopper toggles through reset, to 4.5 us, so that both
* cmfb banks are refreshed long after the bank swaps have stopped pulling vbn down
ven ens 0 pwl(0 0 0.1u 0 0.101u {vdd})
vrst rsts 0 pwl(0 {vdd} 4.75u {vdd} 4.755u 0)
vck1 ck1s 0 {vdd*phase1}
vck2 ck2s 0 {vdd*(1-phase1)}
vda das 0 {vdd*(1-phase1)}
vdb dbs 0 0
vckc ckcs 0 0
vch1 ch1s 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.0u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 2.0u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0
+ 3.0u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0 4.0u 0 4.005u {vdd} 4.5u {vdd} 4.505u {vdd*chop1})
vch2 ch2s 0 pwl(0 0 0.51u 0 0.515u {vdd} 0.995u {vdd} 1.0u 0 1.51u 0 1.515u {vdd} 1.995u {vdd} 2.0u 0 2.51u 0 2.515u {vdd}
+ 2.995u {vdd} 3.0u 0 3.51u 0 3.515u {vdd} 3.995u {vdd} 4.0u 0 4.51u 0 4.515u {vdd*(1-chop1)})
xb1 ens 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xb2 rsts 0 0 vddb vddb rst sky130_fd_sc_hd__buf_2
xb3 ck1s 0 0 vddb vddb ck1 sky130_fd_sc_hd__buf_2
xb4 ck1s 0 0 vddb vddb ck1d sky130_fd_sc_hd__buf_2
xb5 ck2s 0 0 vddb vddb ck2 sky130_fd_sc_hd__buf_2
xb6 ck2s 0 0 vddb vddb ck2d sky130_fd_sc_hd__buf_2
xb7 das 0 0 vddb vddb da sky130_fd_sc_hd__buf_2
xb8 dbs 0 0 vddb vddb db sky130_fd_sc_hd__buf_2
xb9 ckcs 0 0 vddb vddb ckc sky130_fd_sc_hd__buf_2
xb10 ch1s 0 0 vddb vddb ch1 sky130_fd_sc_hd__buf_2
xb11 ch2s 0 0 vddb vddb ch2 sky130_fd_sc_hd__buf_2

* both integrators with their real loads
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
xbias vref en rst vbn vbnc vbp vbpc vcmi vocm ready vdd 0 bias
xi1 inp inn vref vcmi vocm x1p x1n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0 integ1
xi2 x1p x1n vref vcmi vocm x2p x2n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0 integ2
xcmp x2p x2n ckc bit bitb vdd 0 comparator
xw x1p x1n x2p x2n vbn vbnc vbp vbpc vcmi vocm ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst 0 wire_loads

* charge steps into the outputs through kit capacitors: differential at 5.5 us, common mode at 7 us;
* each record starts at the end of the 0.1 ns edge, when the outputs have jumped
vdp dps 0 pulse(0 0.1 5.5u 0.1n 0.1n 20u 40u)
vdn dns 0 pulse(0 -0.1 5.5u 0.1n 0.1n 20u 40u)
vcm cms 0 pulse(0 0.1 7u 0.1n 0.1n 20u 40u)
xc1 dps x1p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc2 dns x1n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc3 dps x2p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc4 dns x2n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc5 cms x1p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc6 cms x1n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc7 cms x2p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xc8 cms x2n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* reltol 1e-5 to resolve the first nanoseconds of each record: at the default the 2 ns step limit
* left straight segments there, and a ringing of the simulator's own (8% undershoot where 0.05 ns
* steps give 5% in OTA1's phase 1)
.save v(x1p) v(x1n) v(x2p) v(x2n)
.options klu reltol=1e-5
.tran 0.05n 7.4u 5.5001u 2n

* one transient a state; each record is cut from it on the 0.05 ns grid that starts at 5.5001 us
.control
let state = 0
while state < 4
  setplot const
  let p = floor(state/2)
  let c = state - 2*p
  let ph = 2 - p
  let ch = 2 - c
  alterparam phase1 = $&p
  alterparam chop1 = $&c
  reset

  tran 0.05n 7.4u 5.5001u 2n
  linearize v(x1p) v(x1n) v(x2p) v(x2n)
  let d1 = v(x1p) - v(x1n)
  let d2 = v(x2p) - v(x2n)
  let m1 = (v(x1p) + v(x1n))/2
  let m2 = (v(x2p) + v(x2n))/2
  set steps = $curplot

  setplot new
  let t = {$steps}.time[0,7990]
  let d1 = {$steps}.d1[0,7990]
  let d2 = {$steps}.d2[0,7990]
  wrdata ota1_pm_deg.p{$&ph}c{$&ch}.txt d1
  wrdata ota2_pm_deg.p{$&ph}c{$&ch}.txt d2

  setplot new
  let t = {$steps}.time[30000,37990]
  let m1 = {$steps}.m1[30000,37990]
  let m2 = {$steps}.m2[30000,37990]
  wrdata ota1_cm_pm_deg.p{$&ph}c{$&ch}.txt m1
  wrdata ota2_cm_pm_deg.p{$&ph}c{$&ch}.txt m2
  let state = state + 1
end
.endc
.end
