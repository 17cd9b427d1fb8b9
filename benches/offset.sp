* offset: residual input offset of the chopped first integrator, from its drift
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

* input shorted at its common mode through 1 kOhm per side
vin ins 0 0.9
rinp ins inp 1k
rinn ins inn 1k

* Clock and enable through kit inverters. The decision alternates in pairs, so the dac cancels,
* and starts with one low cycle so that x1 swings about zero. Swinging between 0 and +0.36 V,
* x1 leaked about -0.06 mV of false offset into every sample through OTA1's finite gain.
vclks clks 0 pulse({vdd} 0 100n 1n 1n 249n 500n)
xclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1
vens ens 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
xen ens 0 0 vddb vddb en sky130_fd_sc_hd__inv_1
vclrs clrs 0 {vdd}
xclr clrs 0 0 vddb vddb clr sky130_fd_sc_hd__inv_1
vbits bits 0 pulse({vdd} 0 620n 1n 1n 999n 2000n)
xbit bits 0 0 vddb vddb bit sky130_fd_sc_hd__inv_1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
xbias vref en rst vbn vbnc vbp vbpc vcmi vocm ready vdd 0 bias
xclkgen clk en clr ready bit ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst run vdd 0 clockgen
xi1 inp inn vref vcmi vocm x1p x1n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0 integ1
xi2 x1p x1n vref vcmi vocm x2p x2n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0 integ2
xcmp x2p x2n ckc cmpp cmpn vdd 0 comparator
xw x1p x1n x2p x2n vbn vbnc vbp vbpc vcmi vocm ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst 0 wire_loads

.include $ROOT/spice/step_control.spice

.save v(x1p) v(x1n) v(run) v(clk) v(bit) v(inp) v(inn) v(vref) v(ch1) v(ch2) v(da) v(db)
.tran 1n 14.5u 0 10n

.control
run
* x1 held at the end of phase 1, 16 cycles (8 chopping periods) apart
let x1 = v(x1p) - v(x1n)
let vd = v(inp) - v(inn)
meas tran xa find x1 at=6.34u
meas tran xb find x1 at=14.34u
meas tran ron find v(run) at=6.34u
meas tran xmean avg x1 from=6.34u to=14.34u
let vos = (xb - xa)/(16*0.2)*1e3
echo "vos_mv = $&vos"
echo "x1_mean_v = $&xmean"
echo "x1_start_v = $&xa"
echo "run_at_start_v = $&ron"

* each cycle: x1 at the end of phase 1, then the input, bit and reference of the phase 2 that follows
let cycles = 29
let held = vector(cycles)
let input = vector(cycles)
let decision = vector(cycles)
let reference = vector(cycles)
let running = vector(cycles)
let sampled = vector(cycles)
let k = 0
while k < cycles
  let th = 340n + k*500n
  let t2 = th + 140n
  meas tran xs find x1 at=$&th
  meas tran rs find v(run) at=$&th
  meas tran us find vd at=$&t2
  meas tran bs find v(bit) at=$&t2
  meas tran vs find v(vref) at=$&t2
  let sampled[k] = th
  let held[k] = xs
  let running[k] = rs
  let input[k] = us
  let decision[k] = bs
  let reference[k] = vs
  let k = k + 1
end

* wrdata writes against the plot's scale, so the record goes into a plot indexed by cycle
set simplot = $curplot
set curplot = new
let index = vector(29)
let instant = {$simplot}.sampled
let x1 = {$simplot}.held
let vin = {$simplot}.input
let bit = {$simplot}.decision
let vref = {$simplot}.reference
let run = {$simplot}.running
wrdata steps.txt instant x1 vin bit vref run
setplot $simplot

* switching of the clock, chopper and dac selects, to place each wrong step
wrdata switching.txt v(clk) v(ch1) v(ch2) v(da) v(db) v(bit)
.endc
.end
