* sleep: supply current with EN low and the clock running at the pin
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

vinp inps 0 {0.9 + 0.3*vref}
vinn inns 0 {0.9 - 0.3*vref}
rinp inps inp 1k
rinn inns inn 1k

* converts from 0.2 us and sleeps from tsleep with CLK still running: 400 ns after a CLK rise,
* in phase 2, and 30 ns after one, while the late phase-1 delay line is still switching
.param tsleep=5u
vclks clks 0 pulse({vdd} 0 100n 1n 1n 249n 500n)
xclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1
vens ens 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 {tsleep} 0 {tsleep+1n} {vdd})
xen ens 0 0 vddb vddb en sky130_fd_sc_hd__inv_1
vclrs clrs 0 {vdd}
xclr clrs 0 0 vddb vddb clr sky130_fd_sc_hd__inv_1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/chopmod.spice
xdut vdd 0 vref inp inn clk en clr bit run chopmod
* BIT and RUN loaded as the decimator's flip-flop inputs load them
xlbit bit 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1
xlrun run 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1

.save i(vdd) v(run)
.options klu
.tran 1n 15u 0 5n

.control
let idd = 0
let awake = 0
let runlate = 0
compose starts values 5e-6 4.63e-6
let case = 0
while case < 2
  let t = starts[case]
  alterparam tsleep = $&t
  reset
  run
  meas tran iawake avg i(vdd) from=3.6u to=4.6u
  meas tran isleep avg i(vdd) from=10u to=15u
  meas tran runmax max v(run) from=6u to=15u
  let i = -isleep*1e6
  echo "sleep case $&case: $&i uA"
  if i > idd
    let idd = i
  end
  if -iawake*1e6 > awake
    let awake = -iawake*1e6
  end
  if runmax > runlate
    let runlate = runmax
  end
  let case = case + 1
end
echo "idd_ua = $&idd"
echo "idd_awake_ua = $&awake"
echo "run_in_sleep_v = $&runlate"
.endc
.end
