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
+ v(xdut.ckc) v(bit) v(xdut.ch1)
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
