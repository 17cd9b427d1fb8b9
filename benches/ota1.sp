* ota1: dc gain of the first OTA in place, integrator ramped to both ends of its swing
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

* +-225 mV differential steps the integrator by 45 mV a cycle: 15 cycles up, 30 down
vinp inps 0 pwl(0 1.0125 10.5u 1.0125 10.505u 0.7875)
vinn inns 0 pwl(0 0.7875 10.5u 0.7875 10.505u 1.0125)
rinp inps inp 1k
rinn inns inn 1k

* phases through kit buffers, dac idle, chopper held after refreshing the cmfb in reset. en rises
* after the operating point so that the bias starts through its own start-up, as in the loop bench:
* with en high from the start the operating point can hold the bias at zero current
ven ens 0 pwl(0 0 0.1u 0 0.101u {vdd})
vrst rsts 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
vck1 ck1s 0 pulse(0 {vdd} 12n 1n 1n 239n 500n)
vck1d ck1ds 0 pulse(0 {vdd} 14n 1n 1n 241n 500n)
vck2 ck2s 0 pulse(0 {vdd} 262n 1n 1n 239n 500n)
vck2d ck2ds 0 pulse(0 {vdd} 264n 1n 1n 241n 500n)
vdac dacs 0 0
vch1 ch1s 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.0u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 2.0u 0 2.005u {vdd})
vch2 ch2s 0 pwl(0 0 0.51u 0 0.515u {vdd} 0.995u {vdd} 1.0u 0 1.51u 0 1.515u {vdd} 1.995u {vdd} 2.0u 0)
xb1 ens 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xb2 rsts 0 0 vddb vddb rst sky130_fd_sc_hd__buf_2
xb3 ck1s 0 0 vddb vddb ck1 sky130_fd_sc_hd__buf_2
xb4 ck1ds 0 0 vddb vddb ck1d sky130_fd_sc_hd__buf_2
xb5 ck2s 0 0 vddb vddb ck2 sky130_fd_sc_hd__buf_2
xb6 ck2ds 0 0 vddb vddb ck2d sky130_fd_sc_hd__buf_2
xb7 dacs 0 0 vddb vddb da sky130_fd_sc_hd__buf_2
xb8 dacs 0 0 vddb vddb db sky130_fd_sc_hd__buf_2
xb9 dacs 0 0 vddb vddb ckc sky130_fd_sc_hd__buf_2
xb10 ch1s 0 0 vddb vddb ch1 sky130_fd_sc_hd__buf_2
xb11 ch2s 0 0 vddb vddb ch2 sky130_fd_sc_hd__buf_2

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
xbias vref en rst vbn vbnc vbp vbpc vcmi vocm ready vdd 0 bias
xi1 inp inn vref vcmi vocm x1p x1n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0 integ1
xi2 x1p x1n vref vcmi vocm x2p x2n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0 integ2
xcmp x2p x2n ckc bit bitb vdd 0 comparator
xw x1p x1n x2p x2n vbn vbnc vbp vbpc vcmi vocm ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst 0 wire_loads

.save v(xi1.op) v(xi1.on) v(xi1.ip) v(xi1.in)
.options klu
.tran 1n 26u 0 5n

.control
run
* settled ends of phase 2: amplifier output against its input
let out = v(xi1.op) - v(xi1.on)
let in = v(xi1.ip) - v(xi1.in)
let vod = vector(45)
let vid = vector(45)
let k = 0
while k < 45
  let t = 3u + k*500n + 495n
  meas tran o find out at=$&t
  meas tran i find in at=$&t
  let vod[k] = o
  let vid[k] = i
  let k = k + 1
end
* wrdata writes against the plot's scale, so the record goes into a plot indexed by cycle
set simplot = $curplot
set curplot = new
let index = vector(45)
let output = {$simplot}.vod
let input = {$simplot}.vid
wrdata gain.txt output input
.endc
.end
