* convert: whole modulator at a dc input, 256 bits after RUN
.param vin_fs=0

* supplies, the dut alone on vdd
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

* differential input about 0.9 V through 1 kOhm per side
vinp inps 0 {0.9 + vin_fs*vref/2}
vinn inns 0 {0.9 - vin_fs*vref/2}
rinp inps inp 1k
rinn inns inn 1k
vfs fs 0 {vin_fs}

* clock, enable and clear through kit inverters from 1 ns edges
vclks clks 0 pulse({vdd} 0 100n 1n 1n 249n 500n)
xclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1
vens ens 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xen ens 0 0 vddb vddb en sky130_fd_sc_hd__inv_1
vclrs clrs 0 {vdd}
xclr clrs 0 0 vddb vddb clr sky130_fd_sc_hd__inv_1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/chopmod.spice
xdut vdd 0 vref inp inn clk en clr bit run chopmod

* BIT and RUN loaded as the decimator's flip-flop inputs load them (1.68 fF in the kit's
* typical liberty); a kit flip-flop here misrecorded bits in simulation
xlbit bit 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1
xlrun run 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1

.include $ROOT/spice/step_control.spice

.save v(clk) v(run) v(fs) v(vrefs) v(vddb) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.ckc) v(bit) v(xdut.ch1) v(xdut.ch2) v(xdut.ck1) v(xdut.ck1d) v(xdut.ck2) v(xdut.ck2d)
+ v(xdut.da) v(xdut.db)
.tran 1n 134u 0 10n

.control
run
meas tran tclk0 when v(clk)=0.9 rise=1
meas tran trun when v(run)=0.9 rise=1
meas tran vin find v(fs) at=10n
meas tran vr find v(vrefs) at=10n
meas tran rail find v(vddb) at=10n
let first = floor((trun - tclk0)/500n) + 1
let tstart = tclk0 + first*500n
let tstop = tstart + 256*500n
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop

* one bit a cycle, and the integrator states held at the end of phase 1
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let bits = vector(256)
let applied = vector(256)
* for the step check: states, the bit decided and the chopper state, all at the end of phase 1
let stepbit = vector(256)
let x1k = vector(256)
let x2k = vector(256)
let uk = vector(256)
let refk = vector(256)
let chopk = vector(256)
let x1peak = 0
let x2peak = 0
let k = 0
while k < 256
  * BIT 2 ns before the clock edge at which the decimator takes it
  let tq = tstart + k*500n - 2n
  meas tran q find v(bit) at=$&tq
  let bits[k] = q/rail
  let applied[k] = vin
  let th = tstart + k*500n + 240n
  meas tran x1s find x1 at=$&th
  meas tran x2s find x2 at=$&th
  meas tran bs find v(bit) at=$&th
  meas tran cs find v(xdut.ch1) at=$&th
  let stepbit[k] = bs/rail
  let x1k[k] = x1s
  let x2k[k] = x2s
  let uk[k] = vin*vr
  let refk[k] = vr
  let chopk[k] = cs/rail
  if abs(x1s) > x1peak
    let x1peak = abs(x1s)
  end
  if abs(x2s) > x2peak
    let x2peak = abs(x2s)
  end
  let k = k + 1
end
* wrdata writes against the plot's scale, so the record goes into a plot indexed by bit
set simplot = $curplot
set curplot = new
let index = vector(256)
let level = {$simplot}.bits
let input = {$simplot}.applied
wrdata bits.txt level input
let decided = {$simplot}.stepbit
let state1 = {$simplot}.x1k
let state2 = {$simplot}.x2k
let drive = {$simplot}.uk
let reference = {$simplot}.refk
let chop = {$simplot}.chopk
wrdata steps.txt decided state1 state2 drive reference chop
setplot $simplot

* the clock phases over the conversion's cycles, for the phase check of scripts/loopcheck.tcl
let n0 = mean(time lt tstart)*length(time)
let n1 = mean(time le tstop)*length(time) - 1
let ptime = time[n0,n1]
let pclk = v(clk)[n0,n1]
let pck1 = v(xdut.ck1)[n0,n1]
let pck1d = v(xdut.ck1d)[n0,n1]
let pck2 = v(xdut.ck2)[n0,n1]
let pck2d = v(xdut.ck2d)[n0,n1]
let pckc = v(xdut.ckc)[n0,n1]
let pch1 = v(xdut.ch1)[n0,n1]
let pch2 = v(xdut.ch2)[n0,n1]
let pda = v(xdut.da)[n0,n1]
let pdb = v(xdut.db)[n0,n1]
set curplot = new
let t = {$simplot}.ptime
let clock = {$simplot}.pclk
let ck1 = {$simplot}.pck1
let ck1d = {$simplot}.pck1d
let ck2 = {$simplot}.pck2
let ck2d = {$simplot}.pck2d
let ckc = {$simplot}.pckc
let ch1 = {$simplot}.pch1
let ch2 = {$simplot}.pch2
let da = {$simplot}.pda
let db = {$simplot}.pdb
wrdata phases.txt clock ck1 ck1d ck2 ck2d ckc ch1 ch2 da db
setplot $simplot

* every decision of the run, for scripts/decisions.tcl
wrdata decisions.txt v(xdut.ckc) v(bit) x2 v(xdut.ch1)
let idd = -iavg*1e6
let x1n = x1peak/vr
let x2n = x2peak/vr
let tr = trun*1e6
echo "idd_ua = $&idd"
echo "x1_peak_fs = $&x1n"
echo "x2_peak_fs = $&x2n"
echo "t_run_us = $&tr"
.endc
.end
