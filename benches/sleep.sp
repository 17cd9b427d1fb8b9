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

* converts from 0.2 us, sleeps from 5 us with CLK still running
vclks clks 0 pulse({vdd} 0 100n 1n 1n 249n 500n)
xclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1
vens ens 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 5u 0 5.001u {vdd})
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
run
meas tran iawake avg i(vdd) from=4u to=5u
meas tran isleep avg i(vdd) from=10u to=15u
meas tran runlate max v(run) from=6u to=15u
let idd = -isleep*1e6
let awake = -iawake*1e6
echo "idd_ua = $&idd"
echo "idd_awake_ua = $&awake"
echo "run_in_sleep_v = $&runlate"
.endc
.end
